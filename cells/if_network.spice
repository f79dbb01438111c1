* IF low-pass and termination

.subckt if_network ifp ifn bp bn vbgm gnd

* series arms, Q 10 at 1.25 GHz
LSP ifp lp 6.9n
RSP lp bp 5.42
LSN ifn ln 6.9n
RSN ln bn 5.42

* shunt arms, less the gm input capacitance
XCP bp gnd cap_cmim w=40.8u l=40.8u  $ 2.5 pF per side
XCN bn gnd cap_cmim w=40.8u l=40.8u

* damping termination, centre tap carries VBGM
XRTP bp vbgm gnd rppd w=8u l=1.27u  $ 50 ohm, rppd holds the filter Q over temperature
XRTN bn vbgm gnd rppd w=8u l=1.27u
XCT vbgm gnd cap_cmim w=36.5u l=36.5u  $ 2 pF

.ends if_network
