* LO tank at the quad bases

.subckt lo_tank p n

* shunt inductor, Q 15 at 90 GHz
LT p m 40p
RT m n 1.51

.ends lo_tank
