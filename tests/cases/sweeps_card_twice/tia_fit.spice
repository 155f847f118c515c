* tia_fit: a test card
.model tia_fit tia_model
+ rf=2000
+ cf=3e-12
+ rf=2100
