// tia behavioural model
`include "disciplines.vams"
`include "constants.vams"

module tia_model(inp, inn, outp, outn, vcm, ibias, glo, vdd, vss);
    inout inp, inn, outp, outn, vcm, ibias, glo, vdd, vss;
    electrical inp, inn, outp, outn, vcm, ibias, glo, vdd, vss;

    // fold: the pair's signal at the folding node, o1: stage-1 output (differential),
    // zero: the compensation capacitor's foot, mid_lo: the middle of the low step's input
    // network, drive: one side's output-stage drive, srcp and srcn: the output stages'
    // sources behind their output impedance
    electrical fold, o1, zero, mid_lo, drive, srcp, srcn;

    // feedback network, per side: Rf, Cf and the shunt capacitance at its input and output ends
    parameter real rf = 2.0e3 from (0:inf);
    parameter real cf = 3.0e-12 from [0:inf);
    parameter real cf_in = 0 from [0:inf);
    parameter real cf_out = 0 from [0:inf);

    // the low step's branch of each side, switched in with glo, and its shunts
    parameter real rf_lo = 2.0e3 from (0:inf);
    parameter real cf_lo = 3.0e-12 from [0:inf);
    parameter real cf_in_lo = 0 from [0:inf);
    parameter real cf_out_lo = 0 from [0:inf);

    // the select: its threshold as a fraction of the supply, and the width of its edge
    parameter real select_level = 0.5 from (0:1);
    parameter real select_width = 0.02 from (0:inf);

    // stage 1: per-device transconductance into each side's output node
    parameter real cin = 5e-12 from [0:inf);
    parameter real gm1 = 11e-3 from (0:inf);
    parameter real r1 = 100e3 from (0:inf);
    parameter real c1 = 1e-12 from [0:inf);
    parameter real cc = 28e-12 from [0:inf);
    parameter real rz = 61 from (0:inf);
    parameter real f2 = 200e6 from (0:inf);
    // the input network switched in at the low step: a capacitor and its resistor in series
    // across the inputs
    parameter real cn_lo = 0 from [0:inf);
    parameter real rn_lo = 400 from (0:inf);

    // output stage: closed gain, pole and output impedance; the swing of its source above
    // and below the common mode, and how sharply it levels off there
    parameter real gain_out = 5 from (0:inf);
    parameter real f_out = 100e6 from (0:inf);
    parameter real rout = 100 from (0:inf);
    parameter real lout = 0 from [0:inf);
    parameter real swing_up = 0.7 from (0:inf);
    parameter real swing_down = 0.35 from (0:inf);
    parameter real order_up = 3 from [1:inf);
    parameter real order_down = 3 from [1:inf);

    // supply and bias pins
    parameter real idd = 2.5e-3 from [0:inf);
    parameter real r_ibias = 25e3 from (0:inf);

    real vid, select;

    // soft clip: linear at zero, levelling off at the swing, sharper for a higher order
    analog function real clip;
        input u, swing, order;
        real u, swing, order;
        begin
            clip = u / pow(1 + pow(abs(u) / swing, order), 1 / order);
        end
    endfunction

    analog function real clip_both;
        input u, up, down, order_up, order_down;
        real u, up, down, order_up, order_down;
        begin
            if (u >= 0)
                clip_both = clip(u, up, order_up);
            else
                clip_both = clip(u, down, order_down);
        end
    endfunction

    analog begin
        // select: 0 at the high step (glo at vss), 1 at the low step (glo at vdd), smooth between
        select = 0.5 * (1 + tanh((V(glo, vss) - select_level * V(vdd, vss)) / select_width));

        // feedback network: Rf || Cf with the shunt capacitance of each end, and the low
        // step's branch scaled by the select; the switched capacitors as charges, so that
        // no equation holds a derivative alone
        I(inp, outp) <+ V(inp, outp) / rf + cf * ddt(V(inp, outp));
        I(inn, outn) <+ V(inn, outn) / rf + cf * ddt(V(inn, outn));
        I(inp, outp) <+ select * V(inp, outp) / rf_lo + ddt(select * cf_lo * V(inp, outp));
        I(inn, outn) <+ select * V(inn, outn) / rf_lo + ddt(select * cf_lo * V(inn, outn));
        I(inp, vss) <+ ddt((cf_in + select * cf_in_lo) * V(inp, vss));
        I(inn, vss) <+ ddt((cf_in + select * cf_in_lo) * V(inn, vss));
        I(outp, vss) <+ ddt((cf_out + select * cf_out_lo) * V(outp, vss));
        I(outn, vss) <+ ddt((cf_out + select * cf_out_lo) * V(outn, vss));

        // input pair: differential input capacitance, next pole at the folding node
        vid = V(inp, inn);
        I(inp, inn) <+ cin * ddt(vid);
        I(fold, vss) <+ V(fold, vss) + vid + ddt(V(fold, vss)) / (`M_TWO_PI * f2);

        // the low step's input network across the inputs, its capacitor as a charge scaled
        // by the select
        I(inp, mid_lo) <+ ddt(select * cn_lo * V(inp, mid_lo));
        I(mid_lo, inn) <+ V(mid_lo, inn) / rn_lo;

        // stage-1 output: gm1 into r1 || c1 || (cc + rz), each side's impedance
        I(vss, o1) <+ gm1 * V(fold, vss);
        I(o1, vss) <+ V(o1, vss) / r1 + c1 * ddt(V(o1, vss));
        I(o1, zero) <+ cc * ddt(V(o1, zero));
        I(zero, vss) <+ V(zero, vss) / rz;

        // output stage: each side takes half of o1 at its closed gain, with its pole
        I(drive, vss) <+ V(drive, vss) - gain_out * V(o1, vss) / 2
            + ddt(V(drive, vss)) / (`M_TWO_PI * f_out);

        // each side's source about the common mode, clipped at its swing
        V(srcp, vss) <+ V(vcm, vss) + clip_both(V(drive, vss), swing_up, swing_down, order_up, order_down);
        V(srcn, vss) <+ V(vcm, vss) + clip_both(-V(drive, vss), swing_up, swing_down, order_up, order_down);

        // output impedance: rout with the inductive rise of the closed local loop
        V(srcp, outp) <+ rout * I(srcp, outp) + lout * ddt(I(srcp, outp));
        V(srcn, outn) <+ rout * I(srcn, outn) + lout * ddt(I(srcn, outn));

        // quiescent supply current, the bias pin's input; glo draws nothing
        I(vdd, vss) <+ idd;
        I(ibias, vss) <+ V(ibias, vss) / r_ibias;
    end
endmodule
