from radix import solve

PERIOD = 50e-9
# Power-up runs as ngspice's transient operating point (supplies ramped in 10 ns, 2 us for the bias to
# settle), so a deck's step limit applies only from the first clock on. Steps of 10 ns and more failed
# that operating point at tt.
POWER_UP = "optran 0 0 0 2n 2u 10n"
START = 0.1e-6
SWITCH = {"A": (0, 1), "B": (0, 0), "C": (1, 0), "D": (1, 1)}
STAGE_CURRENT = {1: "ib1", 2: "ib2", 3: "ib3"}
RIPPLE_FREQUENCY = 7e6

SUPPLY_TEXT = """vsupa supa 0 {{vdd}}
vripple supa supar sin(0 {ripple:.6g} {ripple_frequency:.6g} {start:.6g})
rsupa supar supa1 1
lsupa supa1 vdda 1n
vsupd supd 0 {{vddd}}
rsupd supd supd1 1
lsupd supd1 vddd 1n
vrefp refpsrc 0 0.8
rrefp refpsrc refp 10
vrefn refnsrc 0 0.4
rrefn refnsrc refn 10
{clock}{blocks}"""

BLOCKS_TEXT = """
xbias vdda 0 ib1 ib2 ib3 ib4 ib5 ib6 vcmi bias
xladder refp refn vcm t50 t55 t65 t70 0 ladder"""

# The ladder's slowest mode is about 1.25 us (125 pF of tap decoupling across its 40 kohm string), so
# after the 2 us power-up its taps were still 90 mV low and crept up through every deck. The taps are
# held at their own dc values through the power-up and released 90 ns before the first clock.
TAPS = {"t50": 0.25, "t55": 0.375, "vcm": 0.5, "t65": 0.625, "t70": 0.75}
PRESET_TEXT = """
vpreset preset 0 pulse(1 0 10n 1n 1n 1 2)
.model presetswitch sw vt=0.5 vh=0.1 ron=10 roff=1e15"""


def tap_preset(prefix):
    """Switches that hold the ladder's taps (nets prefix + name) through the power-up."""
    lines = [PRESET_TEXT]
    for name, fraction in TAPS.items():
        lines.append(f"bpreset{name} preset{name} 0 v = v(refn) + {fraction:g} * (v(refp) - v(refn))")
        lines.append(f"spreset{name} {prefix}{name} preset{name} preset 0 presetswitch")
    return "\n".join(lines)


# the bench phases' edges, and the time that read_times keeps before the next stage's sampling edge
EDGE = 150e-12
READ_LEAD = 50e-12

CLOCK_TEXT = """vclk clksrc 0 pulse(0 {{vddd}} {start:.6g} 150p 150p {high:.6g} {period:.6g})
rclk clksrc clk 100"""

# phases as clkgen makes them: about 1 ns non-overlap, early phases falling 0.5 ns ahead
PHASE_TEXT = """vphi1e phi1esrc 0 pulse(0 {{vddd}} {start:.6g} 150p 150p {early:.6g} {period:.6g})
rphi1e phi1esrc phi1e 50
vphi1 phi1src 0 pulse(0 {{vddd}} {late_start:.6g} 150p 150p {late:.6g} {period:.6g})
rphi1 phi1src phi1 50
vphi2e phi2esrc 0 pulse(0 {{vddd}} {start2:.6g} 150p 150p {early:.6g} {period:.6g})
rphi2e phi2esrc phi2e 50
vphi2 phi2src 0 pulse(0 {{vddd}} {late_start2:.6g} 150p 150p {late:.6g} {period:.6g})
rphi2 phi2src phi2 50"""


def supplies(period=PERIOD, ripple=0.0, ripple_frequency=RIPPLE_FREQUENCY, clock="bench"):
    """Supplies, bench references, clocks and the shared blocks.

    clock="converter" gives only the bench clock and the supplies, for the whole converter, which
    holds its own clock generator, bias and ladder; "bench" feeds the four phases from bench
    sources with clkgen's timing, which spares the stage benches its edges."""
    blocks = BLOCKS_TEXT + tap_preset("")
    if clock == "converter":
        blocks = tap_preset("xadc.")
        clocks = CLOCK_TEXT.format(start=START, high=period / 2 - 0.15e-9, period=period)
    elif clock == "bench":
        late = early_width(period) + 0.1e-9
        clocks = PHASE_TEXT.format(start=START, late_start=START + 0.4e-9, start2=START + period / 2,
                                   late_start2=START + period / 2 + 0.4e-9, early=early_width(period),
                                   late=late, period=period)
    else:
        raise ValueError(f"unknown clock {clock!r}")
    return SUPPLY_TEXT.format(ripple=ripple, ripple_frequency=ripple_frequency, start=START, clock=clocks,
                              blocks=blocks)


# The warm-up, while the common-mode loop and vcmi settle, runs at reltol 1e-3, 2.6 times faster, and
# the run returns to the kit-wide 1e-4 of signoff/adc.toml ([spice] options) before the first read.
WARM_OPTIONS = "reltol=1e-3"
READ_OPTIONS = "reltol=1e-4"


def transient(stop, step_limit, file, saved, measures="", setup="", warm=0.0):
    """Transient analysis and the control block that writes the saved vectors.

    A 10 Gohm shunt on every node, far below any leakage that matters here, lets the stage decks run
    and delays the converter deck's stop at a clock edge ("timestep too small") without curing it.
    KLU runs these decks 10 to 20 % faster than the default solver but breaks .noise, so it is set
    here and not for every bench."""
    after = f"{measures}\n" if measures else ""
    before = f"{setup}\n" if setup else ""
    run = "run"
    if warm:
        if not 0 < warm < stop:
            raise ValueError(f"warm-up end {warm:.6g} s lies outside the run")
        # stop, loosen, resume: options set between stop and resume hold for the rest of the run
        run = (f"option {WARM_OPTIONS}\nstop when time > {warm:.9g}\nrun\ndelete all\n"
               f"option {READ_OPTIONS}\nresume")
    return f""".option rshunt=1e10 klu
.tran 1n {stop:.6g} 0 {step_limit * 1e9:g}n
.control
set wr_singlescale
set wr_vecnames
option numdgt=9
{POWER_UP}
{before}{run}
{after}wrdata {file} {saved}
.endc
.end
"""


def phases(stage):
    """(sampling, early sampling, amplify) phase nets of a stage."""
    return ("phi1", "phi1e", "phi2") if stage % 2 else ("phi2", "phi2e", "phi1")


def sampling_start(stage, sample, period=PERIOD):
    return START + sample * period + (0 if stage % 2 else period / 2)


def early_width(period=PERIOD):
    """Time that a bench early phase stays high between its edges, as clkgen makes it."""
    return period / 2 - 1.5e-9


def read_marks(stage, count, backs=(0.0,), period=PERIOD):
    """Times of the residue reads of samples 0 to count - 1, back seconds before each, from the bench
    phases' own timing: read_times reads READ_LEAD before the next stage's early phase crosses
    mid-supply, half an edge after it starts to fall. sequence_deck makes ngspice compute a point at
    each, so that the reads fall on computed points and not between points up to 5 ns apart."""
    fall = period / 2 + EDGE + early_width(period) + EDGE / 2 - READ_LEAD
    return sorted(sampling_start(stage, index, period) + fall - back for index in range(count) for back in backs)


def mark_source(marks):
    """A source whose corners sit at the given times, which ngspice takes as breakpoints; it drives
    only its own resistor."""
    if not marks:
        return ""
    times = sorted(set(float(time) for time in marks))
    if times[0] <= 0:
        raise ValueError("marks must lie after the start")
    corners = " ".join(f"{time:.9g} {index % 2}" for index, time in enumerate(times, start=1))
    return f"vmark mark 0 pwl(0 0 {corners})\nrmark mark 0 1e6\n"


def pwl(points, edge=EDGE):
    """PWL text holding each (time, value) from its time on, with real edges."""
    text = [f"0 {points[0][1]:.6g}"]
    for (time, value), (_, previous) in zip(points[1:], points[:-1]):
        if value != previous:
            text.append(f"{time:.6g} {previous:.6g} {time + edge:.6g} {value:.6g}")
    return "pwl(" + " ".join(text) + ")"


SEQUENCE_VECTORS = ("v(inp)", "v(inn)", "v(outp)", "v(outn)", "v(phi1e)", "v(phi2e)", "v(dh)", "v(dl)",
                    "v(refp)", "v(refn)", "v(vcm)", "v(t55)", "v(t65)")
STAGES = (1, 2, 3)


def vectors(prefix=""):
    """A stage deck's written vectors, under prefix where the deck sits in a subcircuit."""
    return tuple(vector.replace("v(", f"v({prefix}", 1) for vector in SEQUENCE_VECTORS)


def bench_prefix(stage):
    """Prefix of the vectors of stage's bench in stages_deck."""
    return f"xbench{stage}."


# cmfb floats until the first refresh, so the stage under test's cmfb is held at its refresh level, the
# bias diode's voltage (ota_cal), through the power-up by the switch that holds the ladder's taps
CMFB_PRESET = "spresetcmfb xdut.xota.cmfb ib{stage} preset 0 presetswitch"


def stage_sources(stage, sequence, vddd, period=PERIOD):
    """Input, K and S sources of one stage, one (config, level) per sample."""
    launch = [(max(sampling_start(stage, index, period) - 0.4 * period, 0.0), config, level)
              for index, (config, level) in enumerate(sequence)]
    waveforms = {
        "inp": pwl([(time, 0.6 + level / 2) for time, _, level in launch]),
        "inn": pwl([(time, 0.6 - level / 2) for time, _, level in launch]),
        "k": pwl([(time, SWITCH[config][0] * vddd) for time, config, _ in launch]),
        "s": pwl([(time, SWITCH[config][1] * vddd) for time, config, _ in launch]),
    }
    return "\n".join(f"v{name} {name}src 0 {wave}\nr{name} {name}src {name} 100" for name, wave in waveforms.items())


def stage_instances(stage):
    """cmfb preset, the stage under test and its load: the next stage's input network, or a plain
    stage's behind stage 3."""
    sample_phase, early, amplify = phases(stage)
    load_sample, load_early, _ = phases(stage + 1)
    load_cell = "stage_load" if stage + 1 <= 3 else "stage_load_plain"
    return "\n".join([
        CMFB_PRESET.format(stage=stage),
        f"xdut inp inn outp outn refp refn vcmi t55 t65 ib{stage} {sample_phase} {early} {amplify} k s dh dl "
        "vdda vddd 0 stage_cal",
        f"xload outp outn refp refn vcm vcmi t55 t65 {load_sample} {load_early} loadh loadl vdda vddd 0 {load_cell}",
    ])


def sequence_stop(count, period=PERIOD):
    return START + (count + 1) * period + 5e-9


def warm_end(stage, warmup, period=PERIOD):
    """End of the loose warm-up: the start of the last two warm-up samples, so that two periods run at
    the read tolerance before the first read."""
    if warmup < 3:
        return 0.0
    return sampling_start(stage, warmup - 2, period) - period / 4


def sequence_deck(preamble, stage, sequence, vddd, period=PERIOD, ripple=0.0, setup="", saved=(), marks=(),
                  warmup=0):
    """Stage under test with the next stage's input network as load, one (config, level) per sample;
    setup holds control lines run before the analysis, saved more vectors to write, marks times at
    which ngspice is to compute a point, warmup the samples before the first read."""
    stop = sequence_stop(len(sequence), period)
    return f"""* stage {stage} gain sequence
{preamble}
{supplies(period, ripple)}
{stage_sources(stage, sequence, vddd, period)}
{mark_source(marks)}{stage_instances(stage)}
{transient(stop, 10e-9, "sequence.txt", " ".join(SEQUENCE_VECTORS + tuple(saved)), setup=setup,
           warm=warm_end(stage, warmup, period))}"""


def stages_deck(preamble, sequence, vddd, period=PERIOD, warmup=0):
    """Stages 1 to 3 side by side on the same sequence, each in a subcircuit that holds the whole of its
    one-stage deck: supplies, phases, bias, ladder, sources, load and presets. Each stage_cal instance
    takes its own mismatch draw from the deck's seed, where one-stage decks of a sample repeat one draw."""
    # A shared ladder and bias would let the three stages move vcm and vcmi together in C and D, which the
    # converter never does because it calibrates one stage at a time, so nothing but the seed is shared.
    benches = "\n".join(f""".subckt bench{stage}
{supplies(period)}
{stage_sources(stage, sequence, vddd, period)}
{stage_instances(stage)}
.ends
{bench_prefix(stage)[:-1]} bench{stage}""" for stage in STAGES)
    written = " ".join(vector for stage in STAGES for vector in vectors(bench_prefix(stage)))
    stop = sequence_stop(len(sequence), period)
    return f"""* stages 1 to 3 gain sequence
{preamble}
{benches}
{transient(stop, 10e-9, "sequence.txt", written, warm=warm_end(1, warmup, period))}"""


DELTA_CONTROLS = {"A": (1, 0, 0), "B": (0, 1, 1), "C": (1, 0, 1), "D": (1, 1, 1)}


def delta_deck(preamble, vddd):
    """Summing-node capacitance of mdac_cal in each configuration's amplify phase, and each p plate's
    capacitance to the summing node, in unit capacitors."""
    forced = "\n".join(f"vbottom{cap}{side} xm.bot{cap}{side} 0 dc 0.6 ac 0" for cap in range(1, 5) for side in "pn")
    runs = []
    for config in solve.CONFIGS:
        t12, t3, t4 = DELTA_CONTROLS[config]
        holds = "\n".join(f"alter vp{name} dc = {(1 - on) * vddd}" for name, on in (("12", t12), ("3", t3), ("4", t4)))
        # then each p plate driven with the summing node held: its capacitance to the summing node
        plates = "\n".join(f"alter vbottom{plate}p acmag = 1\nrun\nalter vbottom{plate}p acmag = 0\n"
                            f"let plate{config.lower()}{plate} = imag(i(vsum)) / -imag(i(vunit))\n"
                            f"print plate{config.lower()}{plate}" for plate in range(1, 5))
        runs.append(f"alter vt12 dc = {t12 * vddd}\nalter vt3 dc = {t3 * vddd}\n"
                    f"alter vt4 dc = {t4 * vddd}\n{holds}\nalter vsum acmag = 1\nrun\n"
                    f"let units{config.lower()} = -imag(i(vsum)) / -imag(i(vunit))\nprint units{config.lower()}\n"
                    f"alter vsum acmag = 0\n{plates}")
    body = "\n".join(runs)
    return f"""* summing-node capacitance by configuration
{preamble}
vsupd vddd 0 {{vddd}}
vcm vcm 0 0.6
vrefp refp 0 0.8
vrefn refn 0 0.4
vcmi vcmi 0 0.3
vsum sump 0 dc 0.3 ac 1
vsumn sumn 0 0.3
vt12 t12 0 0
vt3 t3 0 0
vt4 t4 0 0
vp12 p12 0 0
vp3 p3 0 0
vp4 p4 0 0
{forced}
xm vcm vcm sump sumn vcm vcm refp refn vcmi 0 t12 t3 t4 p12 p3 p4 0 vddd 0 vddd 0 vddd
+ 0 vddd 0 vddd 0 vddd 0 vddd 0 vddd 0 vddd 0 vddd 0 vddd 0 vddd 0 vddd vddd 0 mdac_cal
xunit unit 0 cap_cmim w=5.77u l=5.77u
vunit unit 0 dc 0 ac 1
.ac lin 1 1meg 1meg
.control
{body}
.endc
.end
"""
