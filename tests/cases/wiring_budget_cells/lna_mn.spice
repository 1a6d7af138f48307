* lna_mn, hand-written for the wiring budget test
.subckt lna_mn DA DB GA GB S VSS
Rw0 GA GA__label3xn1 10
Rw1 GB GB__label4xn1 10
Rw2 DA DA__label1xn1 5
Rw3 DB DB__label2xn1 5
Cw0 GA__label3xn1 S 3f
Cw1 GA VSS 4f
Cw2 GB__label4xn1 S 3f
Cw3 GB VSS 4f
Cw4 DA__label1xn1 GA__label3xn1 2f
Cw5 DB__label2xn1 GB 2f
Cw6 DA VSS 5f
Cw7 DB__label2xn1 S 5f
Cw8 GA GB 0.1f
X0 DA__label1xn1 GA__label3xn1 S VSS sg13_lv_nmos w=1u l=0.13u
X1 DB__label2xn1 GB__label4xn1 S VSS sg13_lv_nmos w=1u l=0.13u
.ends
