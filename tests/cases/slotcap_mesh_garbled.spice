* A capacitor value that is no number
.subckt test_plate PLUS MINUS
C1 PLUS MINUS five
.ends test_plate
