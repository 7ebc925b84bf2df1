#!/usr/bin/env python3
"""Converter bench measurement tests"""

import os
import sys
import tempfile
import unittest

import numpy

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tb", "blocks"))
import converter_run  # noqa: E402

PERIOD = 1e-9
STEP = 0.5e-12


def triangle(time, amplitude):
    # rise through zero at every whole period
    phase = numpy.mod(time / PERIOD + 0.25, 1.0)
    return amplitude * (4 * numpy.abs(phase - 0.5) - 1) * -1


def square(time, rises, falls, high):
    # build a clean square wave from edge lists with 5 ps ramps
    value = numpy.zeros_like(time)
    for rise, fall in zip(rises, falls):
        value += numpy.clip((time - rise) / 5e-12 + 0.5, 0, 1) - numpy.clip((time - fall) / 5e-12 + 0.5, 0, 1)
    return high * value


def write(path, columns):
    # write in the wrdata layout, names on the first line
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        numpy.savetxt(handle, numpy.column_stack([columns[name] for name in names]))


class TransientTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.time = numpy.arange(0, 30.5e-9, STEP)

    def transient_file(self, delay, duty):
        time = self.time
        differential = triangle(time, 0.15)
        cycles = numpy.arange(-1, 32) * PERIOD
        rises = cycles + delay
        falls = cycles + delay + duty * PERIOD
        columns = {
            "time": time,
            "v(sum_p)": 0.95 + differential / 2,
            "v(sum_n)": 0.95 - differential / 2,
            "v(out)": square(time, rises, falls, 1.2),
            "v(vdd_die)": numpy.full_like(time, 1.2),
            "i(Vcell)": numpy.full_like(time, 1.5e-3),
            "v(xconverter.first_p)": 0.9 + triangle(time - 40e-12, 0.15),
            "v(xconverter.first_n)": 0.9 - triangle(time - 40e-12, 0.15),
            "v(xconverter.second_p)": 0.7 + 2 * differential,
            "v(xconverter.second_n)": 0.7 - 2 * differential,
            "v(xconverter.coupled_p)": 0.6 + 2 * differential,
            "v(xconverter.coupled_n)": 0.6 - 2 * differential,
        }
        path = os.path.join(self.folder, "transient.dat")
        write(path, columns)
        return path

    def test_known_delay_and_duty(self):
        print("transient: known delay 300 ps and duty 45 %", flush=True)
        figures = converter_run.measure_transient(self.transient_file(300e-12, 0.45), "tt")
        self.assertAlmostEqual(figures["delay_rise_ps"], 300, delta=1)
        self.assertAlmostEqual(figures["delay_fall_ps"], 250, delta=1)
        self.assertAlmostEqual(figures["duty_percent"], 45, delta=0.1)
        self.assertAlmostEqual(figures["slope_summing_node_mv_per_ps"], 0.6, delta=0.01)
        self.assertAlmostEqual(figures["slope_cmos_input_mv_per_ps"], 2.4, delta=0.05)
        self.assertAlmostEqual(figures["cell_current_ma"], 1.5, delta=0.01)
        self.assertAlmostEqual(figures["summing_lag_ps"], 0, delta=0.5)
        self.assertAlmostEqual(figures["first_stage_lag_ps"], 40, delta=0.5)

    def test_duty_in_both_directions(self):
        print("transient: duty 55 % reads above 50 %", flush=True)
        figures = converter_run.measure_transient(self.transient_file(300e-12, 0.55), "tt")
        self.assertAlmostEqual(figures["duty_percent"], 55, delta=0.1)

    def test_truncated_waveform_fails(self):
        print("transient: a truncated waveform must fail", flush=True)
        path = self.transient_file(300e-12, 0.5)
        with open(path) as handle:
            lines = handle.readlines()
        with open(path, "w") as handle:
            handle.writelines(lines[: len(lines) // 2])
        with self.assertRaises(RuntimeError):
            converter_run.measure_transient(path, "tt")

    def test_garbled_file_fails(self):
        print("transient: a garbled file must fail", flush=True)
        path = os.path.join(self.folder, "garbled.dat")
        with open(path, "w") as handle:
            handle.write("no waveform here\n1 2\n")
        with self.assertRaises((RuntimeError, ValueError, KeyError)):
            converter_run.measure_transient(path, "tt")


class SupplyTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.time = numpy.arange(0, 62.5e-9, STEP)

    def supply_file(self, rise_swing, fall_swing):
        # move the edges by a 100 MHz sine of known amplitude
        cycles = numpy.arange(-1, 64) * PERIOD
        rises = cycles + 200e-12 + rise_swing / 2 * numpy.sin(2 * numpy.pi * 1e8 * cycles)
        falls = cycles + 700e-12 + fall_swing / 2 * numpy.sin(2 * numpy.pi * 1e8 * cycles)
        columns = {
            "time": self.time,
            "v(out)": square(self.time, rises, falls, 1.08),
            "v(vdd_die)": 1.08 + 0.01 * numpy.sin(2 * numpy.pi * 1e8 * self.time),
        }
        path = os.path.join(self.folder, "supply.dat")
        write(path, columns)
        return path

    def test_known_edge_movement(self):
        print("supply: rise 4 ps and fall 2 ps peak to peak", flush=True)
        figures = converter_run.measure_supply(self.supply_file(4e-12, 2e-12), "ss_hot")
        # Allow 8 %, because a straight line over 2.2 ripple periods tilts and reads slightly high.
        self.assertAlmostEqual(figures["rise_pp_ps"], 4, delta=0.32)
        self.assertAlmostEqual(figures["fall_pp_ps"], 2, delta=0.16)
        self.assertAlmostEqual(figures["die_ripple_mv"], 20, delta=0.5)

    def test_edges_kept_apart(self):
        print("supply: rise 1 ps and fall 6 ps are not swapped", flush=True)
        figures = converter_run.measure_supply(self.supply_file(1e-12, 6e-12), "ss_hot")
        self.assertLess(figures["rise_pp_ps"], figures["fall_pp_ps"])

    def test_short_record_fails(self):
        print("supply: a record shorter than two ripple periods must fail", flush=True)
        path = self.supply_file(4e-12, 2e-12)
        with open(path) as handle:
            lines = handle.readlines()
        with open(path, "w") as handle:
            handle.writelines(lines[: int(len(lines) * 0.8)])
        with self.assertRaises(RuntimeError):
            converter_run.measure_supply(path, "ss_hot")


class SettlingTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.time = numpy.arange(0, 50.5e-9, STEP)

    def settling_file(self, start, final, constant, overshoot=0.0):
        # amplifier duty moves from start to final after the 2 ns step
        cycles = numpy.arange(-1, 52) * PERIOD
        after = numpy.clip(cycles - 2e-9, 0, None)
        duty = final + (start - final) * numpy.exp(-after / constant)
        duty += overshoot * numpy.sin(numpy.pi * numpy.clip(after / 10e-9, 0, 1)) * numpy.sign(final - start)
        output = square(self.time, cycles, cycles + duty * PERIOD, 0.8) - 0.4
        columns = {
            "time": self.time,
            "v(xconverter.second_p)": 0.6 + output / 2,
            "v(xconverter.second_n)": 0.6 - output / 2,
        }
        path = os.path.join(self.folder, "settling.dat")
        write(path, columns)
        return path

    def test_rising_duty_settles(self):
        print("settling: 45 % to 48 % with 3 ns settles within 12.5 ns, the 2.5 ns windows included", flush=True)
        figures = converter_run.measure_settling(self.settling_file(0.45, 0.48, 3e-9))
        self.assertAlmostEqual(figures["amplifier_duty_final_percent"], 48, delta=0.05)
        self.assertGreaterEqual(figures["settling_ns"], 5)
        self.assertLessEqual(figures["settling_ns"], 12.5)
        self.assertLess(figures["overshoot_points"], 0.05)

    def test_falling_duty_settles(self):
        print("settling: 55 % to 52 % reads the same way down", flush=True)
        figures = converter_run.measure_settling(self.settling_file(0.55, 0.52, 3e-9))
        self.assertAlmostEqual(figures["amplifier_duty_final_percent"], 52, delta=0.05)
        self.assertLessEqual(figures["settling_ns"], 12.5)

    def test_overshoot_is_seen(self):
        print("settling: a 1 point overshoot is reported", flush=True)
        figures = converter_run.measure_settling(self.settling_file(0.45, 0.48, 1e-9, overshoot=0.01))
        self.assertGreater(figures["overshoot_points"], 0.5)


if __name__ == "__main__":
    unittest.main(verbosity=2)
