* A wiring resistor on PLUS, which the mesh would count twice
.subckt test_plate PLUS MINUS
R1 PLUS mid 0.1
C1 mid MINUS 1p
C2 PLUS MINUS 1p
.ends test_plate
