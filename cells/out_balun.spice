* Output balun

.subckt out_balun outp outn vcc rfout gnd

* centre-tapped primary, 50 pH whole, Q 15 at 91 GHz
LPA outp pa 13.16p
RPA pa ct 0.96
LPB ct pb 13.16p
RPB pb outn 0.96

* The centre-tap feed drops the quad collectors by 0.13 V in high-linearity
* mode, which keeps quad V_CE below 1.6 V at 3 dB past compression.
XRCT vcc ct gnd rsil w=30u l=24.18u  $ 6 ohm, 21 mA high linearity, 11 mA low power: 30 um for the contacts
XCCT ct gnd cap_cmim w=40u l=40u  $ 2.4 pF

* secondary, 1:1
LS rfout sa 50p
RS sa gnd 1.91
KPP LPA LPB 0.9
KPA LPA LS 0.7
KPB LPB LS 0.7

* tuning
XCP outp outn cap_cmim w=3.5u l=3.5u  $ 18 fF, tuned with the drawn quad collectors for the most gain at 91.25 GHz
XCS rfout gnd cap_cmim w=4u l=4u  $ 24 fF

.ends out_balun
