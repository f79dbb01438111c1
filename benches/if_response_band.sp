* if_response_band: 13 IF tones on the 100 MHz grid from 0.1 to 2.5 GHz, in one mode

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include fixture.spice
.param mode_high=0 ptone=-40

* IF tones in series, fixed phases to keep the crest low
.param atone={sqrt(800*1e-3*pow(10, ptone/10))}
VIF1 ifa ifs1 SIN(0 {atone} 0.1G 0 0 0)
VIF2 ifs1 ifs2 SIN(0 {atone} 0.2G 0 0 37)
VIF3 ifs2 ifs3 SIN(0 {atone} 0.3G 0 0 148)
VIF4 ifs3 ifs4 SIN(0 {atone} 0.4G 0 0 333)
VIF5 ifs4 ifs5 SIN(0 {atone} 0.5G 0 0 232)
VIF6 ifs5 ifs6 SIN(0 {atone} 0.6G 0 0 205)
VIF7 ifs6 ifs7 SIN(0 {atone} 0.7G 0 0 252)
VIF8 ifs7 ifs8 SIN(0 {atone} 0.8G 0 0 13)
VIF9 ifs8 ifs9 SIN(0 {atone} 0.9G 0 0 208)
VIF10 ifs9 ifs10 SIN(0 {atone} 1G 0 0 117)
VIF11 ifs10 ifs11 SIN(0 {atone} 1.1G 0 0 100)
VIF12 ifs11 ifs12 SIN(0 {atone} 1.2G 0 0 157)
VIF13 ifs12 ifb SIN(0 {atone} 2.5G 0 0 288)

.save v(rfout) v(ifa) v(ifb)

* mode for the output name
.csparam mode_high={mode_high}

.control
set wr_singlescale
set wr_vecnames

* settling, then one period of the 100 MHz grid
tran 0.25p 12.4n 0 0.25p

* The waveforms go to the bench folder, where the figures and plots read them.
wrdata ../if_band_mode{$&mode_high}.txt v(rfout) v(ifa) v(ifb)
.endc

.end
