* Two-stage RC polyphase quadrature split

.subckt quad_split bp bn ct ip in qp qn gnd

* first stage, quadrature inputs at the centre tap
* Its pole sits below 90 GHz and the second stage's above, at 77.5 and 104 GHz, so that the
* +/-20 % RC spread of the slow and fast corners falls between the two balance nulls.
XR1A bp mid0 gnd rppd w=8u l=2.1u  $ 77 ohm, rppd for its low temperature coefficient
XC1A ct mid0 cap_cmim w=4.17u l=4.17u  $ 26.7 fF, the same cell as the series C1, so the shunts track
XR1B ct mid90 gnd rppd w=8u l=2.1u  $ also the I bases' DC return to the centre tap
XC1B bp mid90 cap_cmim w=4.17u l=4.17u
XR1C bn mid180 gnd rppd w=8u l=2.1u
XC1C ct mid180 cap_cmim w=4.17u l=4.17u
XR1D ct mid270 gnd rppd w=8u l=2.1u
XC1D bn mid270 cap_cmim w=4.17u l=4.17u

* second stage to the quad bases
* Every output takes one R2 and the bottom plate of one C2, so both pairs see the same load.
XR2A mid0 qp gnd rppd w=8u l=1.14u  $ 45.8 ohm, near the tuned quad input, for the most drive
XC2A mid270 qp cap_cmim w=4.66u l=4.66u  $ 33.3 fF
XR2B mid90 ip gnd rppd w=8u l=1.14u
XC2B mid0 ip cap_cmim w=4.66u l=4.66u
XR2C mid180 qn gnd rppd w=8u l=1.14u
XC2C mid90 qn cap_cmim w=4.66u l=4.66u
XR2D mid270 in gnd rppd w=8u l=1.14u
XC2D mid180 in cap_cmim w=4.66u l=4.66u

.ends quad_split
