* LO tank at the quad bases

.subckt lo_tank p n inductance=40p

* shunt inductor, Q 15 at 90 GHz
LT p m {inductance}
RT m n {inductance*3.7699e10}  $ omega L / 15 at 90 GHz

.ends lo_tank
