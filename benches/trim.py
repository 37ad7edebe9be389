import os
import resource
import sys

from spice_session import SpiceError, signoff_environment, start

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LSB = 0.015625
TRIM_VDD = 1.8
TRIM_TEMP = 27
CODES = 32
READ_AT = 8.5e-9         # after the first evaluation at 7 ns
RESOLUTION = 0.01        # LSB, transition search
WINDOW = 0.0375          # LSB, first window around a guess: two conversions
TRIM_STEP = 0.0335       # LSB, move of each end transition for one trim code at tt
END_CODES = (0, 16, 31)

BODY = """
* Reduced converter: the static chain, the track-and-hold with its clocks, and the
* comparators on s1 and s15 (the first and last transitions) and the coarse ones.
.include CHAIN

* TRIM PINS AND CLOCK
vtrim0 trim0_src 0 0
vtrim1 trim1_src 0 0
vtrim2 trim2_src 0 0
vtrim3 trim3_src 0 0
vtrim4 trim4_src 0 0
rtrim0 trim0_src trim0 1k
rtrim1 trim1_src trim1 1k
rtrim2 trim2_src trim2 1k
rtrim3 trim3_src trim3 1k
rtrim4 trim4_src trim4 1k
* The operating point is taken in track with the forced input, so 2 ns of track phase come
* before the full 5 ns hold.
vclk clk_src 0 pulse(0 {vdd} 2n 100p 100p 4.9n 10n)
rclk clk_src clk 50

* FORCED INPUT
* voffset stands for an input offset of the part, zero unless the bench asks for one.
vforce_p vinp_force 0 0.9
vforce_n vinn_src 0 0.9
voffset vinp_src vinp_force 0
rinp vinp_src hold_inp 50
rinn vinn_src hold_inn 50

* TRACK AND HOLD, CLOCKS, COMPARATORS
xclock vdd 0 clk vdd phi phib clkcmp clock_gen
cw_clkcmp clkcmp 0 20f
cw_phi phi 0 10f
cw_phib phib 0 10f
xhold vdd 0 hold_inp hold_inn phi phib vinp vinn track_hold
xfine1 vdd 0 s1p s1n clkcmp vdd fine1 fine1_n comparator
xfine15 vdd 0 s15p s15n clkcmp vdd fine15 fine15_n comparator
xcoarse0 vdd 0 p0p p0n clkcmp coarse0 coarse0_n coarse_comparator
xcoarse1 vdd 0 p2p p2n clkcmp coarse1 coarse1_n coarse_comparator
xcoarse2 vdd 0 p6p p6n clkcmp coarse2 coarse2_n coarse_comparator
xcoarse3 vdd 0 p10p p10n clkcmp coarse3 coarse3_n coarse_comparator
xcoarse4 vdd 0 p14p p14n clkcmp coarse4 coarse4_n coarse_comparator
xcoarse5 vdd 0 p16p p16n clkcmp coarse5 coarse5_n coarse_comparator
.save v(fine1) v(fine15)
.options klu
* Plain Newton from the initial guess never converges on this circuit, and gmin stepping takes
* about 400 iterations, so every operating point goes straight to source stepping (about 335).
.options noopiter gminsteps=0
"""


def first_code(flipped, guess=None):
    """Smallest trim code at which flipped(code) holds; the top code if none does. The
    search takes flipped as false below code 0 and true above the top code. A guess next to
    the answer ends it after two conversions."""
    below, above = -1, CODES
    if guess is not None:
        if flipped(guess):
            above = guess
            if guess > 0:
                if flipped(guess - 1):
                    above = guess - 1
                else:
                    below = guess - 1
        else:
            below = guess
            if guess < CODES - 1:
                if flipped(guess + 1):
                    above = guess + 1
                else:
                    below = guess + 1
    while above - below > 1:
        middle = (below + above) // 2
        if flipped(middle):
            above = middle
        else:
            below = middle
    return min(above, CODES - 1)


class Trim:
    def __init__(self, session, offset_lsb):
        self.spice = session
        self.offset = offset_lsb
        self.vdd = TRIM_VDD

    def conditions(self, vdd, temp):
        self.vdd = vdd
        self.spice.command(f"alterparam vdd={vdd}")
        self.spice.command("reset")
        self.spice.command(f"option temp={temp}")
        # An offset of the part moves its transitions up, so the forced input is lowered.
        self.spice.command(f"alter voffset dc={-self.offset * LSB:.6g}")

    def set_code(self, code):
        for bit in range(5):
            self.spice.command(f"alter vtrim{bit} dc={self.vdd if code >> bit & 1 else 0}")

    def latches(self, x):
        """Fine bits t_1 and t_15 for a forced DC input at x."""
        vd = x * LSB - 0.5
        self.spice.command(f"alter vforce_p dc={0.9 + vd / 2:.7f}")
        self.spice.command(f"alter vforce_n dc={0.9 - vd / 2:.7f}")
        self.spice.command(f"tran 20p {READ_AT:.4g} 0 50p")
        return (self.spice.vector("fine1")[-1] > self.vdd / 2,
                self.spice.vector("fine15")[-1] > self.vdd / 2)

    def search(self):
        """Each end separately at the ideal first and last transitions, then the mean code."""
        def low_end(code):
            self.set_code(code)
            return self.latches(1.0)[0]          # reads code 1: first transition below x = 1

        def high_end(code):
            self.set_code(code)
            return self.latches(63.0)[1]         # reads code 62: last transition above x = 63

        # The two ends usually take the same code, so the high end starts at the low end's.
        code_low = first_code(low_end)
        code_high = first_code(high_end, guess=code_low)
        return code_low, code_high, (code_low + code_high + 1) // 2

    def transition(self, bit, below, above, rising, guess=None):
        """Input x between below and above at which fine bit t_1 (bit 0) or t_15 (bit 1) flips,
        by bisection. An end of a window is converted only if the bisection never moved off it.
        With a guess the first window is WINDOW wide around it. If the transition lies outside,
        the window moves past that end, twice as far each time, until it holds the transition,
        and is bisected again."""
        def flipped(x):
            return self.latches(x)[bit] == rising

        def missing():
            return SpiceError(f"no transition of t_{1 if bit == 0 else 15} between x = {below} and {above}")

        low, high = below, above
        if guess is not None:
            low = min(max(guess - WINDOW / 2, below), above - WINDOW)
            high = low + WINDOW
        low_known = high_known = False
        step = WINDOW
        while True:
            while high - low > RESOLUTION:
                middle = (low + high) / 2
                if flipped(middle):
                    high, high_known = middle, True
                else:
                    low, low_known = middle, True

            if not low_known and flipped(low):
                while True:
                    if low == below:
                        raise missing()
                    high, low = low, max(low - step, below)
                    step *= 2
                    if not flipped(low):
                        break
            elif not high_known and not flipped(high):
                while True:
                    if high == above:
                        raise missing()
                    low, high = high, min(high + step, above)
                    step *= 2
                    if flipped(high):
                        break
            else:
                return (low + high) / 2
            low_known = high_known = True

    def end_errors(self, code_low):
        """Errors in LSB of the first and last transitions from x = 1 and x = 63 at each of
        END_CODES, at the conditions of the session."""
        # The search leaves the first transition just below x = 1 at code_low, and each code
        # moves it by about TRIM_STEP. The chain is symmetric about mid scale, so the last
        # transition is looked for at the mirror of the first. A guess only sets where the
        # bisection starts, so a poor one costs conversions and never moves the result.
        found = {}
        for code in sorted(END_CODES, key=lambda code: abs(code - code_low)):
            if not found:
                guess = 1.0 - TRIM_STEP * (code - code_low + 0.5)
            else:
                near = min(found, key=lambda measured: abs(measured - code))
                far = max(found, key=lambda measured: abs(measured - near))
                slope = -TRIM_STEP if far == near else (found[far][0] - found[near][0]) / (far - near)
                guess = found[near][0] + slope * (code - near)
            self.set_code(code)
            first = self.transition(0, 0.0, 2.0, rising=True, guess=guess)
            last = self.transition(1, 62.0, 64.0, rising=False, guess=64.0 - first)
            found[code] = first, last
        return {code: (first - 1.0, last - 63.0) for code, (first, last) in sorted(found.items())}


def measures_ends(offset, vdd, temp):
    """Whether this run also measures the end transitions across the trim range."""
    # The end transitions are measured at the trim conditions, so every run would print the
    # same. Only the plain part at tt prints them, in its one run below both the trim supply
    # and temperature (1.71 V and -40 C in trimmed_full_scale). No run is at 27 C.
    return (os.environ.get("SIGNOFF_CORNER") == "tt" and offset == 0
            and vdd < TRIM_VDD and temp < TRIM_TEMP)


def deck(header, netlist):
    body = BODY.replace("CHAIN", os.path.join(ROOT, "benches", "chain.inc"))
    return f"fold_adc full-scale trim\n.include {header}\n.include {netlist}\n{body}\n.end\n"


def main(argv):
    offset = float(argv[0]) if argv else 0.0
    try:
        header, netlist, folder, vdd, temp = signoff_environment()
    except SpiceError as error:
        print(f"trim.py: {error}", file=sys.stderr)
        return 2

    try:
        session = start(folder, deck(header, netlist))
        trim = Trim(session, offset)
        trim.conditions(TRIM_VDD, TRIM_TEMP)
        code_low, code_high, code = trim.search()
        ends = trim.end_errors(code_low) if measures_ends(offset, vdd, temp) else {}
        trim.conditions(vdd, temp)
        trim.set_code(code)
        first = trim.transition(0, 0.0, 2.0, rising=True)
        last = trim.transition(1, 62.0, 64.0, rising=False)
    except SpiceError as error:
        print(f"trim.py: {error}; see {folder}/run.log", file=sys.stderr)
        return 1
    usage = resource.getrusage(resource.RUSAGE_SELF)
    print(f"trim_code = {code}")
    print(f"code_low_end = {code_low}")
    print(f"code_high_end = {code_high}")
    print(f"first_transition_lsb = {first:.3f}")
    print(f"last_transition_lsb = {last:.3f}")
    print(f"full_scale_error_lsb = {last - first - 62:.3f}")
    for end_code, (first_error, last_error) in ends.items():
        print(f"end_first_code{end_code}_lsb = {first_error:.3f}")
        print(f"end_last_code{end_code}_lsb = {last_error:.3f}")
    print(f"cpu_seconds = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
