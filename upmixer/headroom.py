"""Headroom check with V_BE from the device tables"""

from .tables import lookup

# design levels
DELTA_VR_27C = 0.34
VBLO_DROP_27C = 0.70
RSIL_TC = 3100e-6
SHARED_EMITTER = 0.12
CENTRE_TAP_DROP = 0.126
COLLECTOR_PEAK = 0.34
LO_PEAK = 0.22

# device currents in high-linearity mode
QUAD_ON = (8, 10.5e-3)
QUAD_KEEP_ALIVE = (8, 0.5e-3)
BUFFER_ON = (4, 6e-3)


def delta_vr(temp_c):
    """The quad base drop is PTAT."""
    return DELTA_VR_27C * (temp_c + 273.15) / 300.15


def vblo_drop(temp_c):
    """The LO buffer base level is an rsil drop at a fixed current."""
    return VBLO_DROP_27C * (1 + RSIL_TC * (temp_c - 27))


def vbe(device, temp_c):
    nx, current = device
    return lookup(nx, temp_c, current)["vbe_v"]


def lines():
    cold, hot = -40, 85
    yield "quad V_CE max, cold", delta_vr(cold) + vbe(QUAD_ON, cold) + COLLECTOR_PEAK - CENTRE_TAP_DROP
    yield "quad V_CE max, hot", delta_vr(hot) + vbe(QUAD_ON, hot) + COLLECTOR_PEAK - CENTRE_TAP_DROP
    yield "gm V_CE cut off, hot, 2.6 V", 2.6 - delta_vr(hot) + LO_PEAK - vbe(QUAD_KEEP_ALIVE, hot) - SHARED_EMITTER
    yield "gm V_CE cut off, cold, 2.6 V", 2.6 - delta_vr(cold) + LO_PEAK - vbe(QUAD_KEEP_ALIVE, cold) - SHARED_EMITTER
    yield "quad V_CE min, hot", delta_vr(hot) + vbe(QUAD_ON, hot) - COLLECTOR_PEAK - LO_PEAK - CENTRE_TAP_DROP
    yield "LO buffer V_CE max, cold", vblo_drop(cold) + vbe(BUFFER_ON, cold) - delta_vr(cold)


def main():
    print(f"{'case':32s} {'V_CE (V)':>8s}")
    for name, value in lines():
        print(f"{name:32s} {value:8.3f}")


if __name__ == "__main__":
    main()
