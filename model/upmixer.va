// Up-conversion mixer behavioural model

`include "constants.vams"
`include "disciplines.vams"

module upmixer_va(ifp, ifn, lop, lon, rfout, iref, mode, vcc, gnd);

    inout ifp, ifn, lop, lon, rfout, iref, mode, vcc, gnd;
    electrical ifp, ifn, lop, lon, rfout, iref, mode, vcc, gnd;

    // IF filter states (gm base voltage and its rate over the natural frequency), LO centre
    electrical base, rate, locm;

    // IF port and low-pass
    parameter real r_if = 100 from (0:inf);
    parameter real v_ifcm = 1.0;
    parameter real h_if = 1 from (0:inf);
    parameter real f_if = 1.3e9 from (0:inf);
    parameter real q_if = 0.7 from (0:inf);

    // conversion and compression, each mode
    parameter real g_lp = 1 from [0:inf);
    parameter real vsat_lp = 0.1 from (0:inf);
    parameter real g_hl = 1 from [0:inf);
    parameter real vsat_hl = 0.1 from (0:inf);

    // LO port, switching knee and feedthrough
    parameter real r_lo = 100 from (0:inf);
    parameter real v_knee = 0.05 from (0:inf);
    parameter real leak_lp = 0 from [0:inf);
    parameter real leak_hl = 0 from [0:inf);

    // output port
    parameter real r_out = 50 from (0:inf);

    // bias, MODE and supply
    parameter real r_iref = 9e3 from (0:inf);
    parameter real i_ref = 100e-6 from (0:inf);
    parameter real r_mode = 100e3 from (0:inf);
    parameter real v_mode = 1.0 from (0:inf);
    parameter real i_lp = 19e-3 from [0:inf);
    parameter real i_hl = 29e-3 from [0:inf);

    real w0, on, high, lo, drive, leak, emf;

    analog begin
        w0 = `M_TWO_PI * f_if;

        // IF port biased at its common-mode level, LO port AC-coupled
        I(ifp, gnd) <+ (V(ifp, gnd) - v_ifcm) / (r_if / 2);
        I(ifn, gnd) <+ (V(ifn, gnd) - v_ifcm) / (r_if / 2);
        I(lop, locm) <+ V(lop, locm) / (r_lo / 2);
        I(lon, locm) <+ V(lon, locm) / (r_lo / 2);
        I(locm, gnd) <+ V(locm, gnd) / 1e6;
        I(iref, gnd) <+ V(iref, gnd) / r_iref;
        I(mode, gnd) <+ V(mode, gnd) / r_mode;

        // bias present once IREF passes half its value, MODE high selects high linearity
        on = 0.5 * (1 + tanh(10 * (V(iref, gnd) / (r_iref * i_ref) - 0.5)));
        high = 0.5 * (1 + tanh((V(mode, gnd) - v_mode) / 0.05));

        // second-order IF low-pass, port voltage to gm base voltage, as two
        // integrators with unit conductance on the internal nodes
        I(base) <+ ddt(V(base)) / w0 - V(rate);
        I(rate) <+ ddt(V(rate)) / w0 - (h_if * V(ifp, ifn) - V(base) - V(rate) / q_if);

        // gm compression and quad switching
        drive = (1 - high) * g_lp * vsat_lp * tanh(V(base) / vsat_lp)
              + high * g_hl * vsat_hl * tanh(V(base) / vsat_hl);
        lo = tanh(V(lop, lon) / v_knee);
        leak = (1 - high) * leak_lp + high * leak_hl;

        // output EMF behind the port resistance
        emf = on * (drive * lo + leak * V(lop, lon));
        I(rfout, gnd) <+ (V(rfout, gnd) - emf) / r_out;

        // supply current
        I(vcc, gnd) <+ on * ((1 - high) * i_lp + high * i_hl);
    end

endmodule
