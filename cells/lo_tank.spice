* LO tank at the quad bases

.subckt lo_tank p n

* shunt inductor, Q 15 at 90 GHz
LT p m 60p
RT m n 2.26

.ends lo_tank
