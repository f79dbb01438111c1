* Output balun for the I/Q pair

.subckt out_balun_iq outp outn vcc rfout gnd

* centre-tapped primary, Q 15 at 91 GHz
* Both quads' collectors hang on the primary, about twice the single mixer's capacitance,
* so the primary is smaller and the tuning capacitor gone.
LPA outp pa 9.5p
RPA pa ct 0.36
LPB ct pb 9.5p
RPB pb outn 0.36

* The centre-tap feed drops the quad collectors by 0.1 V in high-linearity mode, as in the
* single mixer, at twice its current.
XRCT vcc ct gnd rsil w=64u l=18.9u  $ 2.2 ohm, 46 mA high linearity, 24 mA low power: 64 um for the contacts
XCCT ct gnd cap_cmim w=56u l=56u  $ 4.7 pF

* secondary, 1:1
LS rfout sa 50p
RS sa gnd 1.91
KPP LPA LPB 0.9
KPA LPA LS 0.7
KPB LPB LS 0.7

* tuning
XCS rfout gnd cap_cmim w=4u l=4u  $ 24 fF

.ends out_balun_iq
