* LO input network

.subckt lo_network lop lon lip lin vblo gnd

* on-chip AC coupling
XCP lop lip cap_cmim w=14.1u l=14.1u  $ 300 fF, 6 ohm at 90 GHz
XCN lon lin cap_cmim w=14.1u l=14.1u

* termination to the buffer base level
XRP lip vblo gnd rsil w=2u l=13u  $ 50 ohm
XRN lin vblo gnd rsil w=2u l=13u

.ends lo_network
