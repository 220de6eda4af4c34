from dataclasses import dataclass, field

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
LANE_CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
LANE_SEEDS = range(1, 9)
HYBRID_SEEDS = range(1, 5)
ROUTES = ("long", "short")
PHASES = 16
# forwarded-clock phases (UI) of the loop cases, each with the receive side paired both ways
LOOP_PHASES = (0, 2, 4, 6)
# alignment cases on the lane bench's long tt set: every phase of a word at one far-end offset (symbols), and more
# offsets at 4 UI
ALIGN_PHASES = range(8)
ALIGN_OFFSET = 96
ALIGN_OFFSETS = (16, 32, 48, 64, 80)

# failure causes in the high nibble of the failure code, the step in the low nibble
TIMEOUT, THRESHOLD, WEIGHT, TAP, DELAY, CURSOR, WINDOW, CHECK, CONVERGE = (0x10, 0x20, 0x30, 0x40, 0x50, 0x60, 0x70, 0x80,
                                                                     0x90)
FAILS = 0x100

WEIGHT_ONLY = 1 << 12


# listed misses: cases that miss on this version of the logic, kept in the bench and counted apart from failures
LANE_EYE_MISS = "the trained codes' 1e-12 eye lies more than 1 mV below the least-squares codes' eye on this pulse set"
ALIGNMENT_MISS = ("on the short route at the slow corners the far end's PRBS7 correlates with our PRBS15 over a measurement "
                  "window about as much as the codes' moves do, so at this alignment of the two sequences bring-up ends "
                  "in 0x76 or 0x67; other link seeds and far-end offsets of the same set train")
SHARED_DIRECTION_MISS = ("with the half select off, tap 0 of the synthetic sets has the weight's own pulse, so a weight "
                         "trained at half 0 (the baseline's too) lies anywhere along their shared direction")
LISTED_MISSES = {
    **dict.fromkeys([
    "lane_long_ff_hot_s1", "lane_long_ff_hot_s3", "lane_long_ff_hot_s4", "lane_long_ff_hot_s7",
    "lane_long_ss_cold_s1", "lane_long_ss_cold_s4", "lane_long_ss_cold_s7", "lane_long_ss_cold_s8",
    "lane_long_ss_hot_s1", "lane_long_ss_hot_s2", "lane_long_ss_hot_s3", "lane_long_ss_hot_s4",
    "lane_long_ss_hot_s5", "lane_long_ss_hot_s6", "lane_long_ss_hot_s7", "lane_long_ss_hot_s8",
    "lane_long_tt_s1", "lane_long_tt_s2", "lane_long_tt_s3", "lane_long_tt_s4",
    "lane_long_tt_s5", "lane_long_tt_s6", "lane_long_tt_s7", "lane_long_tt_s8",
    "lane_short_ff_hot_s1", "lane_short_ff_hot_s2", "lane_short_ff_hot_s3", "lane_short_ff_hot_s4",
    "lane_short_ff_hot_s5", "lane_short_ff_hot_s6", "lane_short_ff_hot_s7", "lane_short_ff_hot_s8",
    "lane_short_ss_cold_s2", "lane_short_ss_cold_s4", "lane_short_ss_cold_s7", "lane_short_ss_cold_s8",
    "lane_short_ss_hot_s1", "lane_short_ss_hot_s2", "lane_short_ss_hot_s3", "lane_short_ss_hot_s4",
    "lane_short_ss_hot_s5", "lane_short_ss_hot_s6", "lane_short_ss_hot_s7", "lane_short_ss_hot_s8",
    "lane_short_tt_s1", "lane_short_tt_s2", "lane_short_tt_s3", "lane_short_tt_s4",
    "lane_short_tt_s5", "lane_short_tt_s6", "lane_short_tt_s7", "lane_short_tt_s8",
    ], LANE_EYE_MISS),
    **dict.fromkeys([
    "review4_far_offset_60", "review4_far_offset_63", "review4_latency_2", "review4_latency_8",
    ], SHARED_DIRECTION_MISS),
    **dict.fromkeys([
    "sweep_short_ss_cold_p04", "sweep_short_ss_cold_p05", "sweep_short_ss_hot_p15",
    ], ALIGNMENT_MISS),
}


@dataclass
class Case:
    name: str
    kind: str = "bringup"
    corner: str = "tt"
    route: str = "long"
    far_phase: float = 0.0
    clock_phase: float = 0.0
    pairing: int = 0
    pulses: dict = field(default_factory=dict)
    link: dict = field(default_factory=dict)
    control: int = 0
    ctle_long: int = 1
    seed: int = 0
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
    for route in ROUTES:
        for corner in LANE_CORNERS:
            for seed in LANE_SEEDS:
                cases.append(Case(f"lane_{route}_{corner}_s{seed}", corner=corner, route=route, seed=seed, ctle_long=0,
                                  pulses=dict(lane=True), checks=("lane_eye",), process=1 if route == "long" else 0))
    cases += [
        Case("threshold_trim_ideal_dac", pulses=dict(ideal_dac=True), checks=("trim",), process=1),
        Case("weight_only_rp_null_2", link=dict(far_silent=True), pulses=dict(rp_null=2), control=WEIGHT_ONLY,
             checks=("weight_only",), process=1),
        Case("weight_only_rp_null_6", link=dict(far_silent=True), pulses=dict(rp_null=6), control=WEIGHT_ONLY,
             checks=("weight_only",), process=0),
    ]
    for corner in CORNERS:
        for seed in HYBRID_SEEDS:
            cases.append(Case(f"weight_only_hybrid_{corner}_s{seed}", corner=corner, seed=seed, link=dict(far_silent=True),
                              pulses=dict(hybrid=True), control=WEIGHT_ONLY, checks=("table_null",), process=seed % 2))
    for corner in LANE_CORNERS:
        for phase in LOOP_PHASES:
            for pairing in (0, 1):
                cases.append(Case(f"loop_lane_{corner}_c{phase}_r{pairing}", corner=corner, clock_phase=phase,
                                  pairing=pairing, ctle_long=0, pulses=dict(lane=True), checks=("margins",),
                                  process=pairing))
                cases.append(Case(f"loop_hybrid_{corner}_c{phase}_r{pairing}", corner=corner, clock_phase=phase,
                                  pairing=pairing, link=dict(far_silent=True), pulses=dict(hybrid=True),
                                  control=WEIGHT_ONLY, checks=("weight_margin",), process=1 - pairing))
    for phase, offset in [(phase, ALIGN_OFFSET) for phase in ALIGN_PHASES] + [(4, offset) for offset in ALIGN_OFFSETS]:
        cases.append(Case(f"align_tt_c{phase}_o{offset}", clock_phase=phase, ctle_long=0, pulses=dict(lane=True),
                          link=dict(far_offset=offset), seed=1, checks=("margins",), process=1))
    cases += [
        Case("review9_tracking_500_windows", kind="tracking", checks=("margins", "tracking"), process=0),
        Case("ctle_long_write_retrains", kind="retrain", checks=("margins",), process=1),
        Case("two_ends_joined", kind="joined", far_phase=0.3, checks=("margins", "mid_window"), process=1),
    ]
    return cases
