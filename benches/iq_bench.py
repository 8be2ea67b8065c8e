from croleap_bench import IQ_LEVELS, TRIM_LOADS, held_logic, mixer_model, supplies_and_controls
from croleap_meas.spice import complex_column, read_table

# ladder nodes of each channel: (name, positive net, negative net) inside the DUT
CHANNELS = ("i", "q")
NODES = (("n1", "xdut.xcore.n1p_{c}", "xdut.xcore.n1n_{c}"), ("nl", "xdut.xcore.nlp_{c}", "xdut.xcore.nln_{c}"), ("n3", "outp_{c}", "outn_{c}"))
# Q's AC phase against I: -90 degrees puts the drive at +f, +90 at -f
PLUS, MINUS = -90, 90


def quadrature_ac(q_phase=PLUS):
    """1 V differential AC on I at 0 degrees and on Q at q_phase."""
    return [("ac 0.5", "ac 0.5 180")], [(f"ac 0.5 {q_phase}", f"ac 0.5 {q_phase + 180}")]


def quadrature_tones(tones, delay):
    """Differential quadrature tones from delay on, each (peak differential amplitude, signed frequency).

    I is the cosine and Q lags it by 90 degrees for a positive frequency. I's sine starts a quarter period
    early rather than with a 90 degree phase, which would put a DC level on the input before the delay.
    """
    drive_i, drive_q = [], []
    for amplitude, frequency in tones:
        half = amplitude / 2
        size = abs(frequency)
        start_i = delay - 1 / (4 * size)
        if start_i < 0:
            raise ValueError("the tones must start at least a quarter period after zero")
        sign = 1 if frequency > 0 else -1
        drive_i.append((f"sin(0 {half:.6g} {size:.6g} {start_i:.9g})", f"sin(0 {-half:.6g} {size:.6g} {start_i:.9g})"))
        drive_q.append((f"sin(0 {sign * half:.6g} {size:.6g} {delay:.9g})", f"sin(0 {-sign * half:.6g} {size:.6g} {delay:.9g})"))
    return drive_i, drive_q


def iq_stimulus(vdd, cal_release=None, range_high=False, mode=0, drive=((), ()), ramp=None, clock=True):
    """Bench around one croleap_iq instance; mode is 0, 1 or a source waveform of the MODE level."""
    mode_level = f"vmode mode_level 0 {mode}"
    return f"""{supplies_and_controls(vdd, cal_release, range_high, ramp=ramp, clock=clock)}
* MODE
{mode_level}
bmode mode_source 0 v = v(mode_level) * v(vdd)
rmode mode_source mode 50

* MIXER MODEL
* common mode taken from the VREF pin, 1 kOhm a side
ecm mixer_cm 0 vref 0 1
{mixer_model(drive[0], suffix="_i")}
{mixer_model(drive[1], suffix="_q")}

* DUT
xdut inp_i inn_i outp_i outn_i inp_q inn_q outp_q outn_q vref iref clk cal range mode trim0 trim1 trim2 trim3 trim4 vdd 0 croleap_iq

* LOADS
coutp_i outp_i 0 0.5p
coutn_i outn_i 0 0.5p
coutp_q outp_q 0 0.5p
coutn_q outn_q 0 0.5p
{TRIM_LOADS}"""


def includes(run, logic=True, replaced=None):
    return run.includes(logic=logic, replaced=replaced, levels=IQ_LEVELS)


def held_deck(run, code, body, title):
    return f"""{title}
{includes(run, logic=False)}
{held_logic(code)}
{iq_stimulus(run.vdd, drive=quadrature_ac())}
.control
set wr_singlescale
set wr_vecnames
{body}
.endc
.end
"""


def read_pair(path):
    """Frequency, the I and Q output phasors and I's N1, written by wrdata out_i out_q first_i."""
    data = read_table(path, ["frequency", "out_i", "out_i", "out_q", "out_q", "first_i", "first_i"])
    return data[:, 0], complex_column(data, 1), complex_column(data, 3), complex_column(data, 5)
