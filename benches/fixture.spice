* Mixer test fixture

.include ../cells/upmixer.spice
.include sources.spice

XDUT ifp ifn lop lon rfout iref mode vcc 0 upmixer
