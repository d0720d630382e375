# ============================================================================
#  test_startup.py    Tests of the start-up node excursion
# ============================================================================
import importlib.util
import os
import shutil
import struct
import subprocess
import sys
import tempfile
import unittest

ROOT   = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "benches", "startup.py")

spec = importlib.util.spec_from_file_location("startup", SCRIPT)
startup = importlib.util.module_from_spec(spec)
spec.loader.exec_module(startup)

DECK = """* startup test deck
vsupply vdd vss dc 1.8
xdut pd out vdd vss o1 nw drive kokpeak_rx_open
xpd junction pd vss photodiode
.end
"""


# ----------------------------------------------------------------------------
#  Synthetic runs
# ----------------------------------------------------------------------------
def write_raw(path, names, rows, flags="real"):
    """An ngspice binary raw file: names after time, rows of (time, values...)."""
    header = ["Title: * startup test", "Date: today", "Plotname: Transient Analysis", f"Flags: {flags}",
              f"No. Variables: {len(names) + 1}", f"No. Points: {len(rows)}", "Variables:",
              "\t0\ttime\ttime"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names, start=1)]
    body = b"".join(struct.pack(f"<{len(row)}d", *row) for row in rows)
    with open(path, "wb") as handle:
        handle.write(("\n".join(header) + "\nBinary:\n").encode("ascii") + body)


NAMES = ["v(vdd)", "v(vss)", "v(pd)", "v(out)", "v(junction)", "v(xdut.xrx.a)", "v(xdut.xreference.b)",
         "v(xpd.c)"]


def ramp_rows(a_above=None, b_below=None, bench_above=None, pd_above=None, at=2):
    """vdd ramps to 1.8 V and every node stays inside the rails, except that at
    sample at node a rises a_above over vdd, node b falls b_below under vss,
    the input pd rises pd_above over vdd, and the bench's own nodes rise
    bench_above over vdd."""
    rows = []
    for sample in range(5):
        vdd = min(1.8, 0.9 * sample)
        nodes = {"v(vdd)": vdd, "v(vss)": 0.0, "v(pd)": 0.7 * vdd, "v(out)": 0.5 * vdd,
                 "v(junction)": 0.6 * vdd, "v(xdut.xrx.a)": 0.8 * vdd, "v(xdut.xreference.b)": 0.2 * vdd,
                 "v(xpd.c)": 0.4 * vdd}
        if sample == at:
            for name, excess in (("v(xdut.xrx.a)", a_above), ("v(pd)", pd_above)):
                if excess is not None:
                    nodes[name] = vdd + excess
            if b_below is not None:
                nodes["v(xdut.xreference.b)"] = -b_below
            if bench_above is not None:
                nodes["v(junction)"] = nodes["v(xpd.c)"] = vdd + bench_above
        rows.append((sample * 1e-6,) + tuple(nodes[name] for name in NAMES))
    return rows


def run_script(folder):
    done = subprocess.run([sys.executable, SCRIPT], cwd=ROOT, capture_output=True, text=True,
                          env=dict(os.environ, SIGNOFF_DIR=folder))
    figures = {}
    for line in done.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name] = float(value)
    return done.returncode, figures, done.stdout + done.stderr


class Excursion(unittest.TestCase):

    def folder(self, first, second, deck=DECK):
        folder = tempfile.mkdtemp(prefix="kokpeak_startup_")
        self.addCleanup(shutil.rmtree, folder)
        with open(os.path.join(folder, startup.DECK_FILE), "w") as handle:
            handle.write(deck)
        write_raw(os.path.join(folder, startup.RAW_FILES[0]), NAMES, first)
        write_raw(os.path.join(folder, startup.RAW_FILES[1]), NAMES, second)
        return folder

    def test_known_answer_above(self):
        code, figures, text = run_script(self.folder(ramp_rows(a_above=0.25), ramp_rows(a_above=0.1)))
        self.assertEqual(code, 0, text)
        self.assertAlmostEqual(figures["node_excursion_v"], 0.25, places=9)
        self.assertIn("xdut.xrx.a", text)
        self.assertIn("above", text)
        self.assertIn("at 2.000 us", text)

    def test_known_answer_below(self):
        code, figures, text = run_script(self.folder(ramp_rows(b_below=0.12), ramp_rows(b_below=0.4, at=3)))
        self.assertEqual(code, 0, text)
        self.assertAlmostEqual(figures["node_excursion_v"], 0.4, places=9)
        self.assertIn("xdut.xreference.b", text)
        self.assertIn("below", text)
        self.assertIn("startup_100ua.raw", text)

    def test_worst_of_both_runs_in_either_order(self):
        small, large = ramp_rows(a_above=0.05), ramp_rows(b_below=0.33)
        for first, second in ((small, large), (large, small)):
            code, figures, text = run_script(self.folder(first, second))
            self.assertEqual(code, 0, text)
            self.assertAlmostEqual(figures["node_excursion_v"], 0.33, places=9)

    def test_bench_nodes_are_left_out(self):
        code, figures, text = run_script(self.folder(ramp_rows(bench_above=1.0), ramp_rows()))
        self.assertEqual(code, 0, text)
        self.assertNotIn("xpd", text)
        self.assertNotIn("junction", text)
        self.assertLess(figures["node_excursion_v"], 0.01)

    def test_ports_of_the_receiver_count(self):
        code, figures, text = run_script(self.folder(ramp_rows(pd_above=0.2, at=3), ramp_rows()))
        self.assertEqual(code, 0, text)
        self.assertAlmostEqual(figures["node_excursion_v"], 0.2, places=9)
        self.assertIn(" pd,", text)

    def test_inside_the_rails_reads_zero(self):
        # vdd and vss are nodes of the receiver, so the figure never reads below zero
        code, figures, _ = run_script(self.folder(ramp_rows(), ramp_rows()))
        self.assertEqual(code, 0)
        self.assertEqual(figures["node_excursion_v"], 0.0)


class BrokenInput(unittest.TestCase):

    # A good run reads 0.25 V; each broken case spoils one part of it.
    def copy(self, case):
        folder = tempfile.mkdtemp(prefix="kokpeak_startup_")
        self.addCleanup(shutil.rmtree, folder)
        deck = DECK.replace("xdut ", "xrx ") if case == "no_receiver" else DECK
        with open(os.path.join(folder, startup.DECK_FILE), "w") as handle:
            handle.write(deck)
        first, second = (os.path.join(folder, raw) for raw in startup.RAW_FILES)
        write_raw(first, NAMES, ramp_rows(a_above=0.25))
        write_raw(second, NAMES, ramp_rows(), flags="complex" if case == "complex" else "real")
        if case == "truncated":
            with open(second, "r+b") as handle:
                handle.truncate(os.path.getsize(second) - 12)
        return folder

    def assert_fails(self, folder, words):
        code, figures, text = run_script(folder)
        self.assertNotEqual(code, 0)
        self.assertNotIn("node_excursion_v", figures)
        self.assertIn(words, text)

    def test_good_case_runs(self):
        code, figures, text = run_script(self.copy("good"))
        self.assertEqual(code, 0, text)
        self.assertAlmostEqual(figures["node_excursion_v"], 0.25, places=9)

    def test_missing_raw_file(self):
        folder = self.copy("good")
        os.remove(os.path.join(folder, startup.RAW_FILES[1]))
        self.assert_fails(folder, "cannot read")

    def test_truncated_raw_file(self):
        self.assert_fails(self.copy("truncated"), "bytes of data")

    def test_complex_raw_file(self):
        self.assert_fails(self.copy("complex"), "only real data")

    def test_no_receiver_in_the_deck(self):
        self.assert_fails(self.copy("no_receiver"), "no instance xdut")

    def test_no_supply_node(self):
        folder = tempfile.mkdtemp(prefix="kokpeak_startup_")
        self.addCleanup(shutil.rmtree, folder)
        with open(os.path.join(folder, startup.DECK_FILE), "w") as handle:
            handle.write(DECK)
        names = [name for name in NAMES if name != "v(vdd)"]
        rows = [row[:1] + row[2:] for row in ramp_rows()]
        for raw in startup.RAW_FILES:
            write_raw(os.path.join(folder, raw), names, rows)
        self.assert_fails(folder, "no voltage of vdd")

    def test_no_folder(self):
        done = subprocess.run([sys.executable, SCRIPT], cwd=ROOT, capture_output=True, text=True,
                              env={key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"})
        self.assertNotEqual(done.returncode, 0)
        self.assertNotIn("node_excursion_v", done.stdout)


if __name__ == "__main__":
    unittest.main()
