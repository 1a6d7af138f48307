* Nothing straight between PLUS and MINUS
.subckt test_plate PLUS MINUS
C1 PLUS 0 1p
C2 MINUS 0 1p
.ends test_plate
