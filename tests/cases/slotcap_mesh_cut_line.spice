* A capacitor line cut short
.subckt test_plate PLUS MINUS
C1 PLUS MINUS 1p
C2 PLUS
.ends test_plate
