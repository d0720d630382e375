# ============================================================================
#  test_ranging.py    Tests of the ranging pulse detector
# ============================================================================
import importlib.util
import os
import subprocess
import sys
import tempfile
import unittest

ROOT     = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DETECTOR = os.path.join(ROOT, "benches", "ranging.py")
CASES    = os.path.join(ROOT, "tests", "cases")

spec = importlib.util.spec_from_file_location("ranging", DETECTOR)
ranging = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ranging)

# Stimulus of the ranging bench: 50 % points of the leading edges (ns) and heights (uA)
STARTS  = [20.05, 52.05, 81.05, 115.05, 146.05, 178.05, 213.05, 244.05]
HEIGHTS = [20, 200, 20, 200, 20, 200, 20, 200]


# ----------------------------------------------------------------------------
#  Synthetic receiver output
# ----------------------------------------------------------------------------
def response(lag_ns, swing_v, fall_ns=0.1, flat_ns=0.9):
    """A trapezoid dip: (lag after the stimulus, swing below baseline, edge and top lengths)."""
    return {"lag": lag_ns, "swing": swing_v, "fall": fall_ns, "flat": flat_ns}


def waveform(events, base=0.9, end_ns=275.0):
    """Corner points of a piecewise-linear output: events are (start_ns, response)."""
    points = [(0.0, base)]
    for start, shape in sorted(events, key=lambda event: event[0]):
        begin = start + shape["lag"]
        points += [(begin, base), (begin + shape["fall"], base - shape["swing"]),
                   (begin + shape["fall"] + shape["flat"], base - shape["swing"]),
                   (begin + 2 * shape["fall"] + shape["flat"], base)]
    points.append((end_ns, base))
    return points


def write_run(folder, points, starts=STARTS, heights=HEIGHTS):
    with open(os.path.join(folder, ranging.WAVEFORM_FILE), "w") as handle:
        handle.write(" time              v(out)           \n")
        for time, volt in points:
            handle.write(f" {time * 1e-9:.10e}  {volt:.10e} \n")
    with open(os.path.join(folder, ranging.PULSES_FILE), "w") as handle:
        handle.write("return start_s amplitude_a\n")
        for index, (start, height) in enumerate(zip(starts, heights), start=1):
            handle.write(f"{index} {start * 1e-9:.6e} {height * 1e-6:.6e}\n")


def typical_events(lag_ns=0.3):
    """Every return answered: 40 mV for 20 uA and 400 mV for 200 uA, falling in 100 ps."""
    return [(start, response(lag_ns, 2e-3 * height)) for start, height in zip(STARTS, HEIGHTS)]


def write_channel(folder, channel, events):
    """One channel of the two-channel bench, in the files named after it."""
    with tempfile.TemporaryDirectory() as single:
        write_run(single, waveform(events))
        for name in (ranging.WAVEFORM_FILE, ranging.PULSES_FILE):
            with open(os.path.join(single, name)) as handle:
                text = handle.read()
            with open(os.path.join(folder, name.replace("ranging_", f"ranging_{channel}_")), "w") as handle:
                handle.write(text)


def run_detector(folder, *options):
    """(exit code, {name: value}) of the detector as signoff runs it."""
    done = subprocess.run([sys.executable, DETECTOR, *options], cwd=ROOT, capture_output=True, text=True,
                          env=dict(os.environ, SIGNOFF_DIR=folder))
    figures = {}
    for line in done.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name] = float(value)
    return done.returncode, figures


class Detector(unittest.TestCase):

    def figures_of(self, events, **options):
        with tempfile.TemporaryDirectory() as folder:
            write_run(folder, waveform(events, **options))
            code, figures = run_detector(folder)
        self.assertEqual(code, 0)
        return figures

    # ------------------------------------------------------------------------
    #  Known answers
    # ------------------------------------------------------------------------
    def test_delays_of_every_return(self):
        # 10 mV below the baseline lies a quarter down a 40 mV edge of 100 ps
        # and a fortieth down a 400 mV edge, so 325 ps and 302.5 ps.
        figures = self.figures_of(typical_events())
        self.assertEqual(figures["missed"], 0)
        for index, height in enumerate(HEIGHTS, start=1):
            expected = 325.0 if height == 20 else 302.5
            self.assertAlmostEqual(figures[f"delay_{index}_ps"], expected, places=1)
        self.assertAlmostEqual(figures["threshold_v"], 0.89, places=6)

    def test_threshold_follows_the_baseline(self):
        for base in (0.6, 1.2):
            figures = self.figures_of(typical_events(), base=base)
            self.assertAlmostEqual(figures["baseline_v"], base, places=6)
            self.assertAlmostEqual(figures["delay_1_ps"], 325.0, places=1)
            self.assertEqual(figures["missed"], 0)

    def test_baseline_is_time_weighted(self):
        # 15 ns at 0.92 V in two samples, then 5.05 ns at 0.88 V in many.
        points = [(0.0, 0.92), (15.0, 0.92), (15.0, 0.88)]
        points += [(15.0 + 0.05 * step, 0.88) for step in range(1, 101)]
        points += [point for point in waveform(typical_events(), base=0.88) if point[0] > STARTS[0]]
        with tempfile.TemporaryDirectory() as folder:
            write_run(folder, points)
            code, figures = run_detector(folder)
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["baseline_v"], (0.92 * 15 + 0.88 * 5.05) / 20.05, places=6)

    def test_rising_output_is_not_a_return(self):
        events = [(start, response(0.3, -2e-3 * height)) for start, height in zip(STARTS, HEIGHTS)]
        figures = self.figures_of(events)
        self.assertEqual(figures["not_found"], 8)
        self.assertEqual(figures["missed"], 8)

    def test_small_swing_below_threshold_is_missed(self):
        # 8 mV is short of the 10 mV threshold, 12 mV is past it.
        events = typical_events()
        events[2] = (STARTS[2], response(0.3, 8e-3))
        events[4] = (STARTS[4], response(0.3, 12e-3))
        figures = self.figures_of(events)
        self.assertNotIn("delay_3_ps", figures)
        self.assertAlmostEqual(figures["delay_5_ps"], 300 + 100 * 10 / 12, places=1)
        self.assertEqual(figures["missed"], 1)

    # ------------------------------------------------------------------------
    #  Missed, misplaced and spurious returns
    # ------------------------------------------------------------------------
    def test_missing_return(self):
        events = typical_events()
        del events[2]
        figures = self.figures_of(events)
        self.assertNotIn("delay_3_ps", figures)
        self.assertEqual((figures["not_found"], figures["misplaced"], figures["spurious"]), (1, 0, 0))
        self.assertEqual(figures["missed"], 1)

    def test_late_return_is_misplaced(self):
        events = typical_events()
        events[4] = (STARTS[4], response(3.0, 40e-3))
        figures = self.figures_of(events)
        self.assertNotIn("delay_5_ps", figures)
        self.assertEqual((figures["not_found"], figures["misplaced"], figures["spurious"]), (0, 1, 0))
        self.assertEqual(figures["missed"], 1)

    def test_window_edge(self):
        # A crossing 1.9 ns after the stimulus is found, 2.1 ns is misplaced.
        events = typical_events()
        events[0] = (STARTS[0], response(1.875, 40e-3))
        events[2] = (STARTS[2], response(2.075, 40e-3))
        figures = self.figures_of(events)
        self.assertAlmostEqual(figures["delay_1_ps"], 1900.0, places=1)
        self.assertNotIn("delay_3_ps", figures)
        self.assertEqual(figures["misplaced"], 1)

    def test_extra_dip_is_spurious(self):
        events = typical_events() + [(STARTS[1] + 15, response(0.0, 40e-3))]
        figures = self.figures_of(events)
        self.assertEqual((figures["not_found"], figures["misplaced"], figures["spurious"]), (0, 0, 1))
        self.assertEqual(figures["missed"], 1)

    def test_dip_before_the_train_is_spurious(self):
        events = typical_events() + [(STARTS[0] - 8, response(0.0, 40e-3, flat_ns=0.5))]
        with tempfile.TemporaryDirectory() as folder:
            write_run(folder, waveform(events))
            code, figures = run_detector(folder)
        self.assertEqual(code, 0)
        self.assertEqual(figures["spurious"], 1)

    def test_ringing_inside_hysteresis_counts_once(self):
        # After the first crossing the output comes back to 8 mV below the
        # baseline, short of the 5 mV re-arm level, and falls again: one
        # return. Back to 2 mV below the baseline it re-arms: one spurious.
        figures = self.figures_with_bounce(-8e-3)
        self.assertEqual(figures["spurious"], 0)
        self.assertEqual(figures["missed"], 0)
        figures = self.figures_with_bounce(-2e-3)
        self.assertEqual(figures["spurious"], 1)
        self.assertEqual(figures["missed"], 1)

    def figures_with_bounce(self, bounce_v):
        """Return 4 falls, comes back to bounce_v from the baseline, and falls once more."""
        base = 0.9
        points = [point for point in waveform(typical_events()) if not STARTS[3] < point[0] < STARTS[4]]
        begin = STARTS[3] + 0.3
        points += [(begin, base), (begin + 0.1, base - 0.4), (begin + 1.0, base - 0.4),
                   (begin + 1.1, base + bounce_v), (begin + 2.0, base + bounce_v),
                   (begin + 2.1, base - 0.04), (begin + 3.0, base - 0.04), (begin + 3.1, base)]
        with tempfile.TemporaryDirectory() as folder:
            write_run(folder, sorted(points))
            code, figures = run_detector(folder)
        self.assertEqual(code, 0)
        return figures

    # ------------------------------------------------------------------------
    #  Worst delay, with the slow return first and last
    # ------------------------------------------------------------------------
    def test_worst_delay_in_either_order(self):
        # Return 1 (20 uA) or return 8 (200 uA) lags by 900 ps instead of 300 ps.
        for slow, expected in ((0, 925.0), (7, 902.5)):
            with self.subTest(slow=slow + 1):
                events = typical_events()
                events[slow] = (STARTS[slow], response(0.9, 2e-3 * HEIGHTS[slow]))
                figures = self.figures_of(events)
                self.assertAlmostEqual(figures["delay_max_ps"], expected, places=1)
                self.assertAlmostEqual(figures["walk_ps"], expected - 302.5, places=1)

    # ------------------------------------------------------------------------
    #  Inputs that must fail
    # ------------------------------------------------------------------------
    def test_committed_good_case(self):
        code, figures = run_detector(os.path.join(CASES, "good"))
        self.assertEqual(code, 0)
        self.assertEqual(figures["missed"], 0)
        self.assertAlmostEqual(figures["delay_1_ps"], 275.0, places=1)
        self.assertAlmostEqual(figures["delay_2_ps"], 252.5, places=1)

    def test_bad_inputs_fail(self):
        for case in ("empty_waveform", "garbled_pulses", "garbled_waveform", "missing_pulses",
                     "missing_waveform", "nan_value", "no_header", "no_returns", "short_row",
                     "short_waveform", "time_backwards"):
            with self.subTest(case=case):
                code, figures = run_detector(os.path.join(CASES, case))
                self.assertNotEqual(code, 0)
                self.assertNotIn("missed", figures)

    def test_missing_folder_fails(self):
        environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
        done = subprocess.run([sys.executable, DETECTOR], cwd=ROOT, capture_output=True, text=True, env=environment)
        self.assertNotEqual(done.returncode, 0)
        self.assertNotIn("missed =", done.stdout)


class TwoChannels(unittest.TestCase):

    def figures_of(self, start_events, return_events):
        with tempfile.TemporaryDirectory() as folder:
            write_channel(folder, "start", start_events)
            write_channel(folder, "return", return_events)
            code, figures = run_detector(folder, "--channel", "start", "--channel", "return")
        self.assertEqual(code, 0)
        return figures

    def test_each_channel_is_read_from_its_own_files(self):
        # The start channel answers after 300 ps, the return channel after 600 ps.
        figures = self.figures_of(typical_events(0.3), typical_events(0.6))
        self.assertAlmostEqual(figures["start_delay_1_ps"], 325.0, places=1)
        self.assertAlmostEqual(figures["return_delay_1_ps"], 625.0, places=1)
        self.assertEqual(figures["missed"], 0)

    def test_misses_of_both_channels_add_up(self):
        # One return lost on the start channel and two on the return channel,
        # in either order.
        short_one, short_two = typical_events(), typical_events()
        del short_one[3]
        del short_two[1]
        del short_two[5]
        for first, second, expected in ((short_one, short_two, (1, 2)), (short_two, short_one, (2, 1))):
            with self.subTest(expected=expected):
                figures = self.figures_of(first, second)
                self.assertEqual((figures["start_not_found"], figures["return_not_found"]), expected)
                self.assertEqual(figures["missed"], 3)

    def test_missing_channel_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_channel(folder, "start", typical_events())
            code, figures = run_detector(folder, "--channel", "start", "--channel", "return")
        self.assertNotEqual(code, 0)
        self.assertNotIn("missed", figures)

    def test_garbled_channel_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_channel(folder, "start", typical_events())
            write_channel(folder, "return", typical_events())
            with open(os.path.join(folder, "ranging_return_out.txt"), "a") as handle:
                handle.write(" 3.0e-07  garbled \n")
            code, figures = run_detector(folder, "--channel", "start", "--channel", "return")
        self.assertNotEqual(code, 0)
        self.assertNotIn("missed", figures)

    def test_channel_named_twice_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_channel(folder, "start", typical_events())
            code, figures = run_detector(folder, "--channel", "start", "--channel", "start")
        self.assertNotEqual(code, 0)
        self.assertNotIn("missed", figures)


if __name__ == "__main__":
    unittest.main()
