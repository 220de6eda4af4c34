from dataclasses import dataclass, field

CORNERS = ("tt", "ss_cold", "ff_hot")
ROUTES = ("long", "short")
PHASES = 16

# failure causes in the high nibble of the failure code, the step in the low nibble
TIMEOUT, THRESHOLD, WEIGHT, TAP, DELAY, CURSOR, WINDOW, CHECK = (0x10, 0x20, 0x30, 0x40, 0x50, 0x60, 0x70, 0x80)
FAILS = 0x100


@dataclass
class Case:
    name: str
    kind: str = "bringup"
    corner: str = "tt"
    route: str = "long"
    far_phase: float = 0.0
    pulses: dict = field(default_factory=dict)
    link: dict = field(default_factory=dict)
    control: int = 0
    skew_ui: float = 0.0
    delay_symbols: int = 0
    expect: int = 0
    checks: tuple = ("margins",)
    baseline: str = ""
    process: int = 0


def all_cases():
    cases = [
        Case("trained_tt_long", checks=("margins", "residue", "prbs", "mid_window"), process=1),
        Case("silent_far_end", link=dict(far_silent=True), expect=TIMEOUT | 2, checks=(), process=1),
        Case("echo_scale_6_fails", link=dict(echo_scale=6.0), expect=FAILS, checks=(), process=1),
        Case("weight_null_past_63", pulses=dict(null_shift=30), expect=WEIGHT, checks=(), process=1),
        Case("review2_outer_170mV_offset_40mV", corner="ff_hot", route="short",
             pulses=dict(cursor=170e-3 / 3, slicer_offset=[-40e-3] * 6), checks=("margins", "prbs"), process=1),
        Case("review3_offsets_ss_cold", corner="ss_cold",
             pulses=dict(slicer_offset=[25e-3, -25e-3, 25e-3, -25e-3, 25e-3, -25e-3]), checks=("margins", "prbs"), process=1),
        Case("review3_offsets_ff_hot", corner="ff_hot",
             pulses=dict(slicer_offset=[-25e-3, 25e-3, -25e-3, 25e-3, -25e-3, 25e-3]), checks=("margins", "prbs"), process=1),
        Case("review4_no_echo", pulses=dict(no_echo=True), checks=("margins", "null"), process=1),
        Case("review11_coarse_off_centre", corner="ss_cold", skew_ui=0.25, checks=("margins", "residue", "prbs"), process=1),
    ]
    for offset in (0, 60, 63, 64):
        cases.append(Case(f"review4_far_offset_{offset}", link=dict(far_offset=offset), checks=("margins", "same_weight"),
                          baseline="review4_far_offset_0"))
    for symbols in (2, 8, 16):
        cases.append(Case(f"review4_latency_{symbols}", delay_symbols=symbols, checks=("margins", "same_weight"),
                          baseline="review4_far_offset_0"))
    for route in ROUTES:
        for corner in CORNERS:
            for p in range(PHASES):
                cases.append(Case(f"sweep_{route}_{corner}_p{p:02d}", corner=corner, route=route, far_phase=p / PHASES,
                                  checks=("margins", "residue"), process=0 if route == "long" else 1))
    for p in range(PHASES):
        cases.append(Case(f"review16_half_forced_p{p:02d}", far_phase=p / PHASES, control=(1 << 6) | (1 << 7),
                          checks=("margins", "forced_half"), process=0))
    cases += [
        Case("review9_tracking_500_windows", kind="tracking", checks=("margins", "tracking"), process=0),
        Case("ctle_long_write_retrains", kind="retrain", checks=("margins",), process=1),
        Case("two_ends_joined", kind="joined", far_phase=0.3, checks=("margins", "mid_window"), process=1),
    ]
    return cases
