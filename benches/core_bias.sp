* core_bias: gm current of the drawn core alone in both modes

.options num_threads=1
.param mode_high=0

* supply, reference and mode
VCC vcc 0 {vdd}
IREF 0 iref 100u
VMODE mode 0 {mode_high*vdd}

* outputs held at VCC; their sources carry the quad's current
VOUTP vcc outp 0
VOUTN vcc outn 0

* the networks' bias paths: 50 ohm from VBGM to each gm base and from VBLO to each buffer base
RBGP vbgm bgp 50
RBGN vbgm bgn 50
RLIP vblo lip 50
RLIN vblo lin 50

XCORE vcc 0 iref mode bgp bgn vbgm lip lin vblo qbp qbn outp outn upmixer_core

.control
foreach case 0 1
  alterparam mode_high=$case
  reset
  tran 0.1n 100n
  let gm = 1e3*(i(voutp)+i(voutn))
  if $case = 0
    meas tran gm_lp_ma avg gm from=80n to=100n
  else
    meas tran gm_hl_ma avg gm from=80n to=100n
  end
end
.endc

.end
