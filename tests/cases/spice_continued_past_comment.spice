* A device line continued past a comment, then a resistor and a capacitor
.subckt cell D G S B
X0 D G S B sg13_lv_nmos
* the sizes follow
+ w=1u l=0.13u
R0 G G__t0 15.5
C0 G D 2f
.ends cell
