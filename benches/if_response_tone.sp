* if_response_tone: one IF tone, the 1.25 GHz band edge or the 3.75 GHz rejection point, in one mode

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include fixture.spice
.param mode_high=0 ptone=-40 ftone=1.25e9

* IF tone
.param atone={sqrt(800*1e-3*pow(10, ptone/10))}
VIF1 ifa ifb SIN(0 {atone} {ftone} 0 0 0)

.save v(rfout) v(ifa) v(ifb)

* mode and tone for the output name
.csparam mode_high={mode_high}
.csparam ftone={ftone}

.control
set wr_singlescale
set wr_vecnames

* settling, then two periods of the 1.25 GHz tone
tran 0.25p 2.4n 0 0.25p

* name the output after the tone in GHz, 1g25 for 1.25 GHz
let hundredths = nint(ftone/1e7)
let gigahertz = floor(hundredths/100)
let rest = hundredths - 100*gigahertz

* The waveforms go to the bench folder, where the figures and plots read them.
wrdata ../if_{$&gigahertz}g{$&rest}_mode{$&mode_high}.txt v(rfout) v(ifa) v(ifb)
.endc

.end
