* Cubic transconductor i = g1 vd + g3 vd^3 of the differential input, 50 ohm on every pin
.subckt lna INP INN OUTP OUTN IBIAS VDD VSS
rbias VDD IBIAS 1k
rinp INP VSS 50
rinn INN VSS 50
bp OUTP VSS i = 20m*v(INP,INN) - 0.1*v(INP,INN)*v(INP,INN)*v(INP,INN)
bn OUTN VSS i = -20m*v(INP,INN) + 0.1*v(INP,INN)*v(INP,INN)*v(INP,INN)
rloadp OUTP VSS 50
rloadn OUTN VSS 50
.ends
