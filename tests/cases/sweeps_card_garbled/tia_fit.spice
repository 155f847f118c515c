* tia_fit: a test card
.model tia_fit tia_model
+ rf=2k0
+ cf=3e-12
