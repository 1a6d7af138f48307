* A resistor after the .ends
.subckt cell A B
R0 A B 10
.ends cell
R1 A B 10
.end
