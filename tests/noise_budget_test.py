import contextlib
import io
import math
import os
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "model"))
import noise_budget  # noqa: E402

CASES = os.path.join(HERE, "cases")
PLAN = {"gain": 0.145, "zero_hz": 1.7e6, "delay_cycles": 2.5, "step_ps": 2.75, "fine_step_hz": 0.4e6}


def case(name):
    return os.path.join(CASES, name)


def run(argv):
    out = io.StringIO()
    with contextlib.redirect_stdout(out):
        noise_budget.main(argv)
    return out.getvalue()


class KnownAnswers(unittest.TestCase):
    def test_white_source_open_loop(self):
        # c = s^2 W = 1e5 rad^2/s, S_t = c / (2 pi f)^2 / (2 pi f_dco)^2 over 1 to 200 MHz
        data = noise_budget.read_inputs(case("noise_white.txt"))
        params = dict(PLAN, gain=1e-12)
        f, psd, coefficients, _ = noise_budget.budget(data, params)
        self.assertAlmostEqual(coefficients[0] / 1e5, 1.0, places=6)
        expected = math.sqrt(1e5 / (16 * math.pi ** 4 * 6.4e9 ** 2) * (1 / 1e6 - 1 / 200e6))
        self.assertAlmostEqual(noise_budget.integrate(f, psd["dco"]) / expected, 1.0, places=3)

    def test_output_path_is_white_at_the_dco_rate(self):
        data = noise_budget.read_inputs(case("noise_white.txt"))
        f, psd, _, _ = noise_budget.budget(data, PLAN)
        expected = math.sqrt(2 * 1e-24 / 6.4e9 * 199e6)
        self.assertAlmostEqual(noise_budget.integrate(f, psd["divider_output"]) / expected, 1.0, places=3)

    def test_doubled_noise_shows(self):
        data = noise_budget.read_inputs(case("noise_white.txt"))
        params = dict(PLAN, gain=1e-12)
        f, psd, _, _ = noise_budget.budget(data, params)
        single = noise_budget.integrate(f, psd["dco"])
        data["noise"] = [row[:4] + (2 * row[4],) + row[5:] for row in data["noise"]]
        f, psd, _, _ = noise_budget.budget(data, params)
        self.assertAlmostEqual(noise_budget.integrate(f, psd["dco"]) / single, math.sqrt(2), places=6)

    def test_tdc_quantization_scales_with_step(self):
        data = noise_budget.read_inputs(case("noise_white.txt"))
        f, psd, _, _ = noise_budget.budget(data, PLAN)
        small = noise_budget.integrate(f, psd["tdc_quant"])
        f, psd, _, _ = noise_budget.budget(data, dict(PLAN, step_ps=5.5))
        self.assertAlmostEqual(noise_budget.integrate(f, psd["tdc_quant"]) / small, 2.0, places=6)
        # the plan's 2.75 ps step through its loop gives about 0.35 ps
        self.assertTrue(0.25e-12 < small < 0.4e-12, small)

    def test_plan_loop(self):
        # the plan's loop has a 20.3 MHz closed-loop bandwidth and 1.44 dB of peaking
        width, peak = noise_budget.bandwidth(PLAN, 4e8)
        self.assertAlmostEqual(width / 1e6, 20.3, delta=0.3)
        self.assertAlmostEqual(peak, 1.44, delta=0.1)
        # one more cycle of delay raises the peaking well clear of the plan's
        later = noise_budget.bandwidth(dict(PLAN, delay_cycles=3.5), 4e8)[1]
        self.assertGreater(later, peak + 0.5)
        # one cycle less lowers the bandwidth at the same gain
        earlier = noise_budget.bandwidth(dict(PLAN, delay_cycles=1.5), 4e8)[0]
        self.assertLess(earlier, width - 3e6)

    def test_signs(self):
        # n1's flicker cancels over the cycle and n2's between its two nodes; n1's white stays
        data = noise_budget.read_inputs(case("noise_signs.txt"))
        tables, _ = noise_budget.isf_tables(data["isf"])
        white, flicker, _ = noise_budget.dco_coefficients(data, tables)
        self.assertAlmostEqual(white / 1e5, 1.0, places=9)
        self.assertLess(abs(flicker), 1e-6)

    def test_isf_summary(self):
        # a triangle from -1e14 to 1e14 on a 2e13 offset, which linear interpolation keeps exactly
        rows = [("ring1", p / 8, 1e14 * (1 - 4 * abs(p / 8 - 0.5)) + 2e13, 0.2e-15, 1e12) for p in range(8)]
        tables, _ = noise_budget.isf_tables(rows)
        rms, mean, floor = noise_budget.isf_summary(tables)["ring1"]
        self.assertAlmostEqual(mean / 2e13, 1.0, places=6)
        self.assertAlmostEqual(rms / math.sqrt(1e28 / 3 + 4e26), 1.0, places=4)
        self.assertEqual(floor, 1e12)

    def test_linearity_check(self):
        data = noise_budget.read_inputs(case("noise_white.txt"))
        tables, checks = noise_budget.isf_tables(data["isf"])
        self.assertAlmostEqual(noise_budget.linearity(tables, checks), 0.02, places=9)

    def test_report(self):
        text = run([case("noise_white.txt"), "--gain", "0.145", "--zero-hz", "1.7e6", "--delay-cycles", "2.5",
                    "--step-ps", "2.75", "--fine-step-hz", "0.4e6"])
        self.assertIn("estimate", text)
        self.assertRegex(text, r"\njitter_ps = [0-9.]+\n")


class BadInputs(unittest.TestCase):
    def test_garbled(self):
        with self.assertRaises(SystemExit) as caught:
            noise_budget.read_inputs(case("noise_garbled.txt"))
        self.assertIn(":11:", str(caught.exception))

    def test_missing_line(self):
        with self.assertRaises(SystemExit) as caught:
            noise_budget.read_inputs(case("noise_missing.txt"))
        self.assertIn("output_edge_jitter_s", str(caught.exception))

    def test_missing_file(self):
        with self.assertRaises(OSError):
            noise_budget.read_inputs(case("noise_absent.txt"))

    def test_bad_parameter(self):
        with self.assertRaises(SystemExit):
            run([case("noise_white.txt"), "--gain", "0", "--zero-hz", "1.7e6", "--delay-cycles", "2.5",
                 "--step-ps", "2.75", "--fine-step-hz", "0.4e6"])


if __name__ == "__main__":
    unittest.main()
