* 1 pF straight between the ports, for a plate over a ground plane
.subckt test_plate PLUS MINUS
C1 PLUS MINUS 1p
.ends test_plate
