#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model.py  Block simulations and the receive-chain model
# ----------------------------------------------------------------------------
"""Block simulations at one corner and the HOWL model evaluated on them.

Every parameter of the model comes from decks that this run writes and
simulates on $SIGNOFF_HEADER and $SIGNOFF_NETLIST, so none is carried over
from another corner or typed in.
"""

import argparse
import json
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(ROOT, "model"))

import howl_model as hm  # noqa: E402
import measure  # noqa: E402
import receive  # noqa: E402
from measure import MeasureError  # noqa: E402

# ----------------------------------------------------------------------------
# Bench settings
# ----------------------------------------------------------------------------

NOISE_TOP_HZ        = 100e6
COMPARATOR_TOP_HZ   = 10e9
GATE_SWEEP_A        = 100e-9
OUTPUT_SWEEP_A      = 20e-9
GATE_SWEEP_POINTS   = 101
NULL_WINDOW_V       = 2e-3
NULL_POINTS         = 40
MISMATCH_COPIES     = 24
MISMATCH_SPAN_V     = 20e-3
RAMP_TIME           = 100e-6
RAMP_STEP           = 0.5e-6
# carrier on at CARRIER_START, step averaged over whole microseconds
CARRIER_START       = 0.5e-6
QUIET_WINDOW        = (0.1e-6, 0.5e-6)
STEP_WINDOW         = (3.5e-6, 4.5e-6)
STEP_END            = STEP_WINDOW[1]
# bit lines of the trim DAC, MSB first
TRIM_BITS           = ["m6", "m5", "m4", "m3", "m2", "m1", "m0"]

# trim code after a calibration that found no offset, thr = 8:
# t = 2 x 0 + 1 + 16, so +8 with the half cell
LISTEN_CODE  = {"sgn": 1, "m3": 1, "half": 1}
LISTEN_UNITS = 8.5


def signoff_paths():
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise MeasureError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    for path in (header, netlist):
        if not os.path.isfile(path):
            raise MeasureError(f"no file {path}")
    return header, netlist


def supply_volts():
    text = os.environ.get("SIGNOFF_VDD")
    if text is None:
        raise MeasureError("SIGNOFF_VDD must be set")
    try:
        volts = float(text)
    except ValueError as error:
        raise MeasureError(f"SIGNOFF_VDD is not a number: {text}") from error
    if not 1.0 < volts < 2.5:
        raise MeasureError(f"SIGNOFF_VDD of {volts} V is outside the supply range")
    return volts


def read_table(folder, name):
    return measure.load_table(os.path.join(folder, name))


def column(table, name):
    values = measure.vector(table, name)
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{name} holds a value that is not a finite number")
    return values


# ----------------------------------------------------------------------------
# Receive chain as in howl_rx
# ----------------------------------------------------------------------------

BIAS_LINES = """\
XMREF      vbp        vbp  vdd_bench  vdd_bench  sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Iref       vbp        0    100n
Cwire_vbp  vbp        0    50f
XMREFN     vbn        vbn  0          0          sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Irefn      vdd_bench  vbn  100n
Cwire_vbn  vbn        0    50f
"""


def chain_netlist(header, netlist, fixture, vdd, title):
    return f"""{title}
.include {header}
.include {netlist}
.include {fixture}

* ----------------------------------------------------------------------------
* Supplies and bench bias lines
* ----------------------------------------------------------------------------
Vsupply    vdd_dut    0  {{vdd}}
Vbench     vdd_bench  0  {{vdd}}
{BIAS_LINES}
* ----------------------------------------------------------------------------
* Carrier source behind the bench L-match
* ----------------------------------------------------------------------------
Vemf       emf  0  dc 0 ac 1
Xfixture   emf  0  0  rf_in  0  0  0  0  0  howl_fixture

* ----------------------------------------------------------------------------
* Blocks
* ----------------------------------------------------------------------------
Xdut       vdd_dut    0  vbp  rf_in  det  rep  howl_det
Xbaseband  vdd_bench  0  vbn  rep  det  o1p  o1n  o2p  o2n  howl_bb
Xdac       vdd_bench  0  vbp  sgn  m6 m5 m4 m3 m2 m1 m0  half  dacp  dacn  howl_dac
Xcmp       vdd_bench  0  clk  o2p  o2n  data  howl_cmp

* comparator in reset, its output latch set to a state
Vclk       clk  0  0
.nodeset v(xcmp.q)=0 v(xcmp.qb)={vdd:g}

Vsense_p   dacp  o1p  0
Vsense_n   dacn  o1n  0

CWDN   det  0  10f
CWDP   rep  0  10f
CWO1P  o1p  0  5f
CWO1N  o1n  0  5f
CWO2P  o2p  0  5f
CWO2N  o2n  0  5f

Vsgn   sgn   0  0
Vm6    m6    0  0
Vm5    m5    0  0
Vm4    m4    0  0
Vm3    m3    0  0
Vm2    m2    0  0
Vm1    m1    0  0
Vm0    m0    0  0
Vhalf  half  0  0

* ----------------------------------------------------------------------------
* Probes
* ----------------------------------------------------------------------------
* Iinj offsets the detector gate alone through its Rb. Iatb pulls current
* from rep into det. Rhold stays open but for the held-drain sweep, and
* makes no noise.
Iinj   0    xdut.gd  dc 0 ac 0
Iatb   rep  det      dc 0 ac 0
Vhold  hold 0        dc 0
Rhold  det  hold     1e12 noisy=0
"""


def trim_settings(code, vdd):
    """alter lines for the trim lines, every line not in code low."""
    lines = []
    for name in ["sgn"] + TRIM_BITS + ["half"]:
        level = vdd if code.get(name, 0) else 0.0
        lines.append(f"alter V{name} dc = {level:g}")
    return "\n".join(lines)


# DC solutions made far tighter than the defaults, because the nulls and
# the square-law fit rest on microvolt differences
DC_OPTIONS = "option reltol=1e-6 vntol=1e-9 abstol=1e-14"

# ----------------------------------------------------------------------------
# Trim deck
# ----------------------------------------------------------------------------

def null_configurations():
    """Code zero and the unit cell of each sign, by table name."""
    return {
        "null_s1_zero": {"sgn": 1},
        "null_s1_unit": {"sgn": 1, "m0": 1},
        "null_s0_zero": {"sgn": 0},
        "null_s0_unit": {"sgn": 0, "m0": 1},
    }


def trim_deck(header, netlist, fixture, vdd):
    sweeps = []
    for name, code in null_configurations().items():
        sweeps.append(f"""{trim_settings(code, vdd)}
dc Iatb -$null_high $null_high $null_step
wrdata {name}.txt v(rep) v(det) v(o2p) v(o2n)""")
    body = "\n\n".join(sweeps)
    return chain_netlist(header, netlist, fixture, vdd,
                         "HOWL model: trim LSB at the detector output") + f"""
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
{DC_OPTIONS}

* ----------------------------------------------------------------------------
* Detector output resistance and null window
* ----------------------------------------------------------------------------
op
let y_quiet = v(rep) - v(det)
set y_quiet = $&y_quiet
alter Iatb dc = 10n
op
let r_diff = ($y_quiet - (v(rep) - v(det))) / 10e-9
alter Iatb dc = 0
if r_diff <= 0
  echo "model: the detector outputs do not respond to Iatb"
  quit 1
end
let null_high = {NULL_WINDOW_V} / r_diff
let null_step = 2 * null_high / {NULL_POINTS}
set null_high = $&null_high
set null_step = $&null_step

* ----------------------------------------------------------------------------
* Nulls at code zero and at the unit cell
* ----------------------------------------------------------------------------
{body}
.endc

.end
"""


# ----------------------------------------------------------------------------
# Chain deck
# ----------------------------------------------------------------------------

def bit_configurations():
    """Every trim setting whose current the chain deck reads, with its
    nominal size in units."""
    configurations = {}
    for sign in (1, 0):
        configurations[f"s{sign}_zero"] = ({"sgn": sign}, 0.0)
        for bit in range(hm.MAGNITUDE_BITS):
            configurations[f"s{sign}_b{bit}"] = ({"sgn": sign, f"m{bit}": 1}, 2.0 ** bit)
        configurations[f"s{sign}_half"] = ({"sgn": sign, "half": 1}, 0.5)
    return configurations


def chain_deck(header, netlist, fixture, vdd, injections):
    """injections gives, per sign, the Iatb of the null at code zero and at
    the unit cell, so each bit is read near its own null."""
    f_start = hm.F_LOW / 10
    gate_step = 2 * GATE_SWEEP_A / (GATE_SWEEP_POINTS - 1)
    output_step = 2 * OUTPUT_SWEEP_A / (GATE_SWEEP_POINTS - 1)
    reads = []
    for name, (code, units) in bit_configurations().items():
        zero, unit = injections[code["sgn"]]
        current = zero + units * (unit - zero)
        reads.append(f"""{trim_settings(code, vdd)}
alter Iatb dc = {current:.9g}
op
let {name}_amps = i(vsense_n) - i(vsense_p)
print {name}_amps""")
    body = "\n\n".join(reads)
    zero, unit = injections[LISTEN_CODE["sgn"]]
    trip = zero + LISTEN_UNITS * (unit - zero)
    return chain_netlist(header, netlist, fixture, vdd,
                         "HOWL model: trim currents, gains, square law and noise") + f"""
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
{DC_OPTIONS}

* ----------------------------------------------------------------------------
* Trim currents
* ----------------------------------------------------------------------------
{body}

alter Iatb dc = 0
{trim_settings(LISTEN_CODE, vdd)}
op
let det_q = v(det)
print det_q
set det_q = $&det_q

* ----------------------------------------------------------------------------
* Gate gain through the L-match
* ----------------------------------------------------------------------------
ac lin 1 916meg 916meg
let gate_gain = mag(v(xdut.gd) / v(emf))
print gate_gain
alter Vemf acmag=0

* ----------------------------------------------------------------------------
* Detector gain
* ----------------------------------------------------------------------------
alter Iinj acmag=1
ac lin 1 1k 1k
let a_det = mag(v(det) / v(xdut.gd))
print a_det
alter Iinj acmag=0

* ----------------------------------------------------------------------------
* DC transfers
* ----------------------------------------------------------------------------
* The output transfer is kept within a few millivolts of gate offset,
* because the bleed carries most of the branch current and the diode load
* turns off once the detector current falls by some 15 %.
dc Iinj {-OUTPUT_SWEEP_A:g} {OUTPUT_SWEEP_A:g} {output_step:g}
wrdata transfer.txt v(xdut.gd) v(xdut.gr) v(rep) v(det)

* Under the carrier the output pole keeps det still at RF, so only the
* detector's own curvature converts. det is held at its quiescent voltage
* here and Vhold carries the change in the detector drain current alone.
alter Vhold dc = $det_q
alter Rhold = 1
dc Iinj {-GATE_SWEEP_A:g} {GATE_SWEEP_A:g} {gate_step:g}
wrdata held.txt v(xdut.gd) i(vhold)
alter Rhold = 1e12

* ----------------------------------------------------------------------------
* Trip point
* ----------------------------------------------------------------------------
* The baseband gain moves by half between balance and a few LSB away from
* it, so the chain's gain and noise are taken where the comparator decides:
* Iatb puts the detector outputs at the null of the listening code.
alter Iatb dc = {trip:.9g}
op
let o2_cm = (v(o2p) + v(o2n)) / 2
let trip_o2_mv = 1e3 * (v(o2p) - v(o2n))
print o2_cm
print trip_o2_mv

* ----------------------------------------------------------------------------
* Baseband gain and chain shape
* ----------------------------------------------------------------------------
alter Iatb acmag=1
ac dec 20 {f_start:g} {NOISE_TOP_HZ:g}
let baseband = mag((v(o2p) - v(o2n)) / (v(rep) - v(det)))
let chain = mag(v(o2p) - v(o2n))
wrdata chain_ac.txt baseband chain
alter Iatb acmag=0
alter Vemf acmag=1

* ----------------------------------------------------------------------------
* Output noise
* ----------------------------------------------------------------------------
noise v(o2p,o2n) Vemf dec 20 {f_start:g} {NOISE_TOP_HZ:g}
setplot previous
wrdata noise.txt onoise_spectrum
.endc

.end
"""


# ----------------------------------------------------------------------------
# Step deck
# ----------------------------------------------------------------------------

def step_deck(header, netlist, fixture):
    emf = hm.emf_peak(hm.INPUT_DBM)
    return f"""HOWL model: transistor detector step at {hm.INPUT_DBM:g} dBm through the L-match
.include {header}
.include {netlist}
.include {fixture}

Vsupply    vdd_dut    0  {{vdd}}
Vbench     vdd_bench  0  {{vdd}}
{BIAS_LINES}
Vemf       emf  0  dc 0 sin(0 {emf:.6g} 916e6 {CARRIER_START:g})
Xfixture   emf  0  0  rf_in  0  0  0  0  0  howl_fixture
Xdut       vdd_dut    0  vbp  rf_in  det  rep  howl_det
Xbaseband  vdd_bench  0  vbn  rep  det  o1p  o1n  o2p  o2n  howl_bb

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* The gates are isolated by Cc and Rb, so the solver's error charges them
* under the carrier unless reltol is tight.
option reltol=1e-5
save v(rep) v(det) v(xdut.gd) v(xdut.gr)
tran 50p {STEP_END:g} 0 50p
wrdata step.txt v(rep) v(det) v(xdut.gd) v(xdut.gr)
.endc

.end
"""


# ----------------------------------------------------------------------------
# Comparator deck
# ----------------------------------------------------------------------------

def comparator_deck(header, netlist, common_mode, vdd):
    f_start = hm.F_LOW / 10
    return f"""HOWL model: comparator integration time and evaluation-phase noise
.include {header}
.include {netlist}

Vsupply    vdd   0  {{vdd}}
Vcm        inn   0  {common_mode:.6g}
Vdiff      inp   inn  dc 1m ac 1
Vclk_drive clk_drive 0 dc 0 pulse(0 {{vdd}} 0.2u 5n 5n 1.995u 4u)
Rclk       clk_drive clk 1k
Xcmp       vdd   0  clk  inp  inn  data  howl_cmp
Cdata      data  0  2f

* Open in the transient. For the noise the latch outputs are held near vdd
* through noiseless resistors with clk high, the operating point of the
* integration phase.
Rheld_p    vdd   xcmp.outp  1e12 noisy=0
Rheld_n    vdd   xcmp.outn  1e12 noisy=0

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* ----------------------------------------------------------------------------
* Integration time
* ----------------------------------------------------------------------------
save v(clk) v(xcmp.outp) v(xcmp.outn) v(data)
tran 0.1n 1.5u
wrdata decision.txt v(clk) v(xcmp.outp) v(xcmp.outn)

* ----------------------------------------------------------------------------
* Input-referred noise while integrating
* ----------------------------------------------------------------------------
alter Vclk_drive dc = {vdd:g}
alter Rheld_p = 1k
alter Rheld_n = 1k
alter Vdiff dc = 0
save all
noise v(xcmp.outp,xcmp.outn) Vdiff dec 20 {f_start:g} {COMPARATOR_TOP_HZ:g}
setplot previous
wrdata comparator_noise.txt inoise_spectrum
.endc

.end
"""


# ----------------------------------------------------------------------------
# Mismatch deck
# ----------------------------------------------------------------------------

def mismatch_deck(header, netlist, common_mode):
    """Detector copies read at their quiet point, and baseband copies ramped
    together from one differential source at the detector's common mode.
    The baseband inputs are gates, so the detector output offset and the
    baseband input offset add."""
    detectors = []
    basebands = []
    saved = []
    for index in range(MISMATCH_COPIES):
        detectors.append(f"Xdet{index}  vdd_dut  0  vbp  0  det{index}  rep{index}  howl_det")
        basebands.append(f"Xbb{index}   vdd_bench  0  vbn  inp  inn  "
                         f"o1p{index}  o1n{index}  o2p{index}  o2n{index}  howl_bb")
        saved.append(f"v(o2p{index}) v(o2n{index})")
    quiet = "\n".join(f"let quiet{index} = v(rep{index}) - v(det{index})\n"
                      f"print quiet{index}" for index in range(MISMATCH_COPIES))
    return f"""HOWL model: offset spread of the detector and baseband
.include {header}
.include {netlist}

* The kit draws each device's mismatch once per instance when the switch is
* on, so every copy below is an independent sample. The draws follow the
* fixed seed of the header, the same at every corner.
.param MC_MM_SWITCH=1

Vsupply    vdd_dut    0  {{vdd}}
Vbench     vdd_bench  0  {{vdd}}
{BIAS_LINES}
Vcm        cm    0    {common_mode:.6g}
* A DC sweep of the cross-coupled stages needs some fifty Newton iterations
* a point, so the input is ramped slowly up and back down in a transient
* instead, and the lag cancels in the mean of the two crossings.
Vdiff      diff  0    dc 0 pwl(0 {-MISMATCH_SPAN_V:g} {RAMP_TIME:g} {MISMATCH_SPAN_V:g} {2 * RAMP_TIME:g} {-MISMATCH_SPAN_V:g})
Ep         inp   cm   diff  0   0.5
En         inn   cm   diff  0  -0.5

{chr(10).join(detectors)}

{chr(10).join(basebands)}

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
option reltol=1e-5 vntol=1e-8 abstol=1e-13
op
{quiet}
save v(diff) {" ".join(saved)}
tran {RAMP_STEP:g} {2 * RAMP_TIME:g} 0 {RAMP_STEP:g}
wrdata mismatch.txt v(diff) {" ".join(saved)}
.endc

.end
"""


# ----------------------------------------------------------------------------
# Figures from the tables
# ----------------------------------------------------------------------------

def single_crossing(x, values, what):
    """The one place where values pass through zero, interpolated."""
    rising = measure.crossings(x, values, 0.0, rising=True)
    falling = measure.crossings(x, values, 0.0, rising=False)
    found = np.concatenate((rising, falling))
    if found.size != 1:
        raise MeasureError(f"{what} crosses zero {found.size} times in its sweep")
    return float(found[0])


def null_point(table, what):
    """Sweep value and detector-output differential where o2 balances."""
    sweep = column(table, "i-sweep")
    balance = column(table, "v(o2p)") - column(table, "v(o2n)")
    at = single_crossing(sweep, balance, what)
    differential = column(table, "v(rep)") - column(table, "v(det)")
    return at, float(np.interp(at, sweep, differential))


def trim_nulls(folder):
    """Per sign, the Iatb and the detector-output differential of the null
    at code zero and at the unit cell."""
    nulls = {name: null_point(read_table(folder, f"{name}.txt"), name)
             for name in null_configurations()}
    return {sign: (nulls[f"null_s{sign}_zero"], nulls[f"null_s{sign}_unit"])
            for sign in (1, 0)}


def trim_currents(output):
    return receive.read_figures(output, [f"{name}_amps" for name in bit_configurations()])


def trim_weights(nulls, currents):
    """Bit weights in mV at the detector output, per sign.

    The LSB is the shift of the null that the unit cell makes. The other
    weights scale it by their currents, read near their own nulls, so the
    DNL is the DAC's own and leaves out the first stage's compression.
    """
    result = {}
    for sign, side in ((1, 1), (0, -1)):
        (_, zero_v), (_, unit_v) = nulls[sign]
        lsb = 1e3 * (unit_v - zero_v)
        zero = currents[f"s{sign}_zero_amps"]
        amps = np.array([currents[f"s{sign}_b{bit}_amps"] - zero
                         for bit in range(hm.MAGNITUDE_BITS)])
        half = currents[f"s{sign}_half_amps"] - zero
        if not (np.all(side * amps > 0) and side * half > 0):
            raise MeasureError(f"trim currents of sign {sign} do not all flow "
                               "the same way")
        result[sign] = {"lsb_mv": lsb, "amps": np.abs(amps), "half_amps": abs(half)}
    if not result[1]["lsb_mv"] * result[0]["lsb_mv"] < 0:
        raise MeasureError("the unit cell moves the null the same way at both signs")
    for weights in result.values():
        lsb = abs(weights["lsb_mv"])
        weights["lsb_mv"] = lsb
        weights["mv"] = lsb * weights["amps"] / weights["amps"][0]
        weights["half_mv"] = lsb * weights["half_amps"] / weights["amps"][0]
    return result


def at_zero(table, values):
    return float(np.interp(0.0, column(table, "i-sweep"), values))


def square_law(folder):
    """n Ut from the detector's own law, its drain held, and the DC gain of
    the output difference for a gate offset."""
    held = read_table(folder, "held.txt")
    gate = column(held, "v(xdut.gd)")
    drain = -column(held, "i(vhold)")
    b1, b2 = hm.transfer_coefficients(gate - at_zero(held, gate), drain)

    transfer = read_table(folder, "transfer.txt")
    x = column(transfer, "v(xdut.gd)") - column(transfer, "v(xdut.gr)")
    y = column(transfer, "v(rep)") - column(transfer, "v(det)")
    a1, _ = hm.transfer_coefficients(x - at_zero(transfer, x), y)
    return {
        "gm_s": b1,
        "n_ut": hm.slope_factor_voltage(b1, b2),
        "dc_gain": a1,
    }


def chain_noise(folder):
    """Noise at the detector output: .noise at o2 over the baseband gain."""
    shape = read_table(folder, "chain_ac.txt")
    frequency = column(shape, "frequency")
    gain = column(shape, "baseband")[0]
    chain = column(shape, "chain")
    gain_squared = (chain / chain[0]) ** 2

    noise = read_table(folder, "noise.txt")
    noise_frequency = column(noise, "frequency")
    if noise_frequency.shape != frequency.shape or not np.allclose(
            noise_frequency, frequency, rtol=1e-9):
        raise MeasureError("the noise and chain sweeps have different frequencies")
    density = (column(noise, "onoise_spectrum") / gain) ** 2

    f_high = frequency[-1]
    simulated = hm.integrate_density(frequency, density, hm.F_LOW, f_high)
    s_white, f_corner = hm.fit_two_part(frequency, density, gain_squared)
    bandwidth = hm.noise_bandwidth(frequency, gain_squared)
    fitted = hm.two_part_integral(s_white, f_corner, hm.F_LOW, bandwidth)
    return {
        "baseband_gain": float(gain),
        "noise_bandwidth_hz": bandwidth,
        "s_white": s_white,
        "flicker_corner_hz": f_corner,
        "simulated_rms": math.sqrt(simulated),
        "fitted_rms": math.sqrt(fitted),
    }


def transistor_step(folder):
    table = read_table(folder, "step.txt")
    time = column(table, "time")
    difference = column(table, "v(rep)") - column(table, "v(det)")
    gates = column(table, "v(xdut.gd)") - column(table, "v(xdut.gr)")
    quiet = measure.mean_over(time, difference, *QUIET_WINDOW)
    carrier = measure.mean_over(time, difference, *STEP_WINDOW)
    window = (time >= STEP_WINDOW[0]) & (time <= STEP_WINDOW[1])
    gate = column(table, "v(xdut.gd)")[window]
    return {
        "step": carrier - quiet,
        "gate_peak": float(np.ptp(gate) / 2),
        "gate_drift": measure.mean_over(time, gates, *STEP_WINDOW)
        - measure.mean_over(time, gates, *QUIET_WINDOW),
    }


def integration_time(folder):
    """Clock edge to latch outputs 10 % below the supply, the end of the
    integration phase."""
    table = read_table(folder, "decision.txt")
    time = column(table, "time")
    clock = column(table, "v(clk)")
    outputs = (column(table, "v(xcmp.outp)") + column(table, "v(xcmp.outn)")) / 2
    vdd = float(np.max(clock))
    edge = measure.first_crossing(time, clock, vdd / 2, what="clk")
    end = measure.first_crossing(time, outputs, 0.9 * vdd, rising=False,
                                 after=edge, what="latch outputs")
    return end - edge


def comparator_noise(folder, t_integrate):
    """Input-referred rms of one decision: the density integrated over the
    decision bandwidth 1 / (2 T), that of an integrator open for T."""
    table = read_table(folder, "comparator_noise.txt")
    frequency = column(table, "frequency")
    density = column(table, "inoise_spectrum") ** 2
    return math.sqrt(hm.integrate_density(frequency, density, hm.F_LOW,
                                          1 / (2 * t_integrate)))


def offset_spread(folder, output):
    """Offset of each copy at the detector output: its quiet detector
    difference less the baseband input difference that balances o2."""
    quiet = receive.read_figures(output, [f"quiet{index}"
                                          for index in range(MISMATCH_COPIES)])
    table = read_table(folder, "mismatch.txt")
    time = column(table, "time")
    ramp = column(table, "v(diff)")
    rising = time <= RAMP_TIME
    offsets = []
    for index in range(MISMATCH_COPIES):
        balance = column(table, f"v(o2p{index})") - column(table, f"v(o2n{index})")
        up = single_crossing(time[rising], balance[rising], f"baseband copy {index}")
        down = single_crossing(time[~rising], balance[~rising], f"baseband copy {index}")
        null = np.mean(np.interp([up, down], time, ramp))
        offsets.append(quiet[f"quiet{index}"] - null)
    return np.array(offsets)


# ----------------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------------

def evaluate(chain, law, noise, weights, step, comparator_in_v, offsets):
    """Figures of the model from the block results, in mV, uV and dB."""
    gate = hm.gate_peak(hm.INPUT_DBM, chain["gate_gain"])
    model_step = hm.detector_step(chain["a_det"], gate, law["n_ut"])
    positive = weights[1]
    negative = weights[0]
    lsb = positive["lsb_mv"]
    threshold = hm.THRESHOLD_CODE * lsb
    dnl = np.concatenate((
        hm.differential_nonlinearity(positive["amps"]),
        hm.differential_nonlinearity(negative["amps"])))

    comparator = 1e3 * comparator_in_v / noise["baseband_gain"]
    # the larger of fit and simulation, so a poor fit never flatters the ratio
    chain_rms = 1e3 * max(noise["simulated_rms"], noise["fitted_rms"])
    sigma = hm.rss(chain_rms, comparator)

    transistor = 1e3 * step["step"]
    model_mv = 1e3 * model_step
    ber = float(hm.bit_error_rate(model_mv, threshold, sigma))
    try:
        sensitivity = hm.sensitivity_dbm(model_mv, threshold, sigma)
    except hm.ModelError:
        sensitivity = None

    offsets_mv = 1e3 * offsets
    offset_sigma = float(np.std(offsets_mv, ddof=1))
    offset_mean = float(np.mean(offsets_mv))
    span = hm.SPAN_LSB * lsb
    rng = np.random.default_rng(hm.RESIDUAL_SEED)
    drawn = rng.normal(offset_mean, offset_sigma, hm.RESIDUAL_TRIALS)
    residual = hm.calibration_residual(
        drawn, positive["mv"], negative["mv"], positive["half_mv"],
        negative["half_mv"], sigma, rng)
    over = np.abs(residual) > hm.RESIDUAL_LIMIT_MV

    figures = {
        "threshold_noise_ratio": threshold / sigma,
        "gain_error_pct": hm.percent_error(model_mv, transistor),
        "model_step_mv": model_mv,
        "transistor_step_mv": transistor,
        "gate_gain": chain["gate_gain"],
        "gate_mv": 1e3 * gate,
        "transistor_gate_mv": 1e3 * step["gate_peak"],
        "gate_drift_uv": 1e6 * step["gate_drift"],
        "a_det": chain["a_det"],
        "n_ut_mv": 1e3 * law["n_ut"],
        "a_det_dc": law["dc_gain"],
        "gm_det_us": 1e6 * law["gm_s"],
        "lsb_mv": lsb,
        "lsb_negative_mv": negative["lsb_mv"],
        "half_cell_lsb": positive["half_mv"] / lsb,
        "span_mv": span,
        "dnl_lsb": hm.worst_magnitude(dnl),
        "monotonic": int(hm.monotonic(positive["amps"], negative["amps"])),
        "threshold_mv": threshold,
        "baseband_gain": noise["baseband_gain"],
        "trip_o2_mv": chain["trip_o2_mv"],
        "noise_rms_uv": 1e6 * noise["simulated_rms"],
        "noise_fit_rms_uv": 1e6 * noise["fitted_rms"],
        "noise_white_nv_rthz": 1e9 * math.sqrt(noise["s_white"]),
        "flicker_corner_hz": noise["flicker_corner_hz"],
        "noise_bandwidth_khz": 1e-3 * noise["noise_bandwidth_hz"],
        "comparator_noise_uv": 1e6 * comparator_in_v,
        "comparator_at_detector_uv": 1e3 * comparator,
        "decision_noise_uv": 1e3 * sigma,
        "wake_word_error": hm.wake_word_error(ber),
        "bit_error_rate": ber,
        "false_margin_db": hm.false_margin_db(threshold, sigma),
        "false_bit_rate": hm.false_bit_rate(threshold, sigma),
        "offset_sigma_mv": offset_sigma,
        "offset_mean_mv": offset_mean,
        "offset_beyond_span_pct": 100 * hm.beyond_span_fraction(offset_sigma, span, offset_mean),
        "residual_silicon_rms_mv": float(np.sqrt(np.mean(residual ** 2))),
        "residual_over_limit_pct": 100 * float(np.mean(over)),
    }
    if sensitivity is not None:
        figures["sensitivity_dbm"] = sensitivity

    power = np.arange(-60.0, -40.0 + 0.25, 0.5)
    curve_step = hm.step_at(power, model_mv)
    curves = {
        "power_dbm": power.tolist(),
        "model_step_mv": curve_step.tolist(),
        "ber": [float(hm.bit_error_rate(value, threshold, sigma)) for value in curve_step],
    }
    return figures, curves


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def run(folder):
    header, netlist = signoff_paths()
    vdd = supply_volts()
    fixture = receive.local_include("benches/howl_fixture.spice", folder)

    # The carrier transient takes as long as the other decks together, so it
    # runs beside them in a second ngspice, in a folder of its own because
    # every run writes its .spiceinit.
    step_folder = os.path.join(folder, "step")
    os.makedirs(step_folder, exist_ok=True)
    pool = ThreadPoolExecutor(max_workers=1)
    step_run = pool.submit(receive.run_deck, "model_step",
                           step_deck(header, netlist, fixture), step_folder)
    try:
        figures, curves = run_blocks(folder, header, netlist, fixture, vdd, step_run)
    finally:
        pool.shutdown(wait=True)
    return figures, curves


def run_blocks(folder, header, netlist, fixture, vdd, step_run):
    receive.run_deck("model_trim", trim_deck(header, netlist, fixture, vdd), folder)
    nulls = trim_nulls(folder)
    injections = {sign: (zero[0], unit[0]) for sign, (zero, unit) in nulls.items()}

    output = receive.run_deck("model_chain",
                              chain_deck(header, netlist, fixture, vdd, injections),
                              folder)
    currents = trim_currents(output)
    chain = receive.read_figures(output, ["gate_gain", "a_det", "o2_cm", "det_q",
                                          "trip_o2_mv"])
    weights = trim_weights(nulls, currents)
    law = square_law(folder)
    noise = chain_noise(folder)

    receive.run_deck("model_comparator",
                     comparator_deck(header, netlist, chain["o2_cm"], vdd), folder)
    t_integrate = integration_time(folder)
    comparator_in_v = comparator_noise(folder, t_integrate)

    output = receive.run_deck("model_mismatch",
                              mismatch_deck(header, netlist, chain["det_q"]), folder)
    offsets = offset_spread(folder, output)

    step_run.result()
    step = transistor_step(os.path.join(folder, "step"))

    figures, curves = evaluate(chain, law, noise, weights, step, comparator_in_v, offsets)
    figures["integration_time_ns"] = 1e9 * t_integrate
    return figures, curves


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."),
                        help="run folder")
    args = parser.parse_args(argv)
    folder = os.path.abspath(args.dir)
    try:
        figures, curves = run(folder)
    except (MeasureError, hm.ModelError) as error:
        print(f"model.py: {error}", file=sys.stderr)
        return 1
    measure.print_figures("model", figures)
    if "sensitivity_dbm" not in figures:
        print("model: no input power reaches a bit error rate of "
              f"{hm.TARGET_BER:g}, so sensitivity_dbm is not printed")
    print("model: noise figures are estimates from .noise, which ngspice "
          "cannot run on the clocked comparator")
    record = {
        "corner": os.environ.get("SIGNOFF_CORNER", ""),
        "temp_c": float(os.environ.get("SIGNOFF_TEMP", "nan")),
        "figures": figures,
        "curves": curves,
    }
    with open(os.path.join(folder, "model.json"), "w") as handle:
        json.dump(record, handle, indent=1)
    return 0


if __name__ == "__main__":
    sys.exit(main())
