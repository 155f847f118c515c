* tia_fit: a test card
.model tia_fit tia_model
+ rf=2178.5044
+ cf=3.3e-12
+ rfx=1
