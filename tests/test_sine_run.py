import tempfile
import unittest
from pathlib import Path

import numpy as np

import synthetic
from measure import sine_run
from measure.waveform import MeasureError, read
from model.modulator import Comparator, Integrator, ideal, simulate

PERIOD = synthetic.PERIOD
FULL_WORD = 2**21
LENGTH = 1024


def alternating(length=LENGTH):
    """Ones density 0.5, whose filled words are exactly zero."""
    return np.arange(length) % 2


def flipped(bits, *indices):
    changed = np.array(bits, copy=True)
    changed[list(indices)] = 1 - changed[list(indices)]
    return changed


def sinc3_peak():
    box = np.ones(128)
    return np.convolve(np.convolve(box, box), box).max()


class Agreement(unittest.TestCase):
    def test_identical_streams(self):
        bits = alternating()
        self.assertEqual(sine_run.agreement(bits, bits.copy()), 1.0)
        self.assertEqual(sine_run.word_difference(bits, bits.copy()), 0.0)

    def test_known_flips(self):
        bits = alternating(1000)
        self.assertAlmostEqual(sine_run.agreement(bits, flipped(bits, 3, 400, 999)), 0.997)
        self.assertAlmostEqual(sine_run.agreement(flipped(bits, 3, 400, 999), bits), 0.997)

    def test_inverted_stream(self):
        bits = alternating()
        self.assertEqual(sine_run.agreement(bits, 1 - bits), 0.0)


class WordDifference(unittest.TestCase):
    def test_density_step(self):
        # 1, 1, 0, 1 repeated is a mean of 0.5, so every filled word is half of full scale
        dense = np.tile([1, 1, 0, 1], LENGTH // 4)
        self.assertAlmostEqual(sine_run.word_difference(alternating(), dense), 50.0)
        self.assertAlmostEqual(sine_run.word_difference(dense, alternating()), 50.0)
        self.assertAlmostEqual(sine_run.word_difference(alternating(), 1 - dense), 50.0)

    def test_one_flip_at_the_peak_tap(self):
        # word 5 (from 1) ends at bit 636 and its middle tap lies 190 bits earlier
        expected = 2 * sinc3_peak() / FULL_WORD * 100
        bits = alternating()
        self.assertAlmostEqual(sine_run.word_difference(bits, flipped(bits, 446)), expected)
        self.assertAlmostEqual(sine_run.word_difference(flipped(bits, 446), bits), expected)

    def test_largest_difference_of_either_sign(self):
        # bits 445 and 446 meet the middle tap of word 5, bits 1019 and 1020 only lesser taps of words 8 to 10
        peak = 2 * sinc3_peak() / FULL_WORD * 100
        bits = alternating(2048)
        for indices in ((445, 1020), (446, 1019)):
            both = flipped(bits, *indices)
            self.assertLess(sine_run.word_difference(bits, flipped(bits, indices[1])), 0.9 * peak)
            self.assertAlmostEqual(sine_run.word_difference(bits, both), peak)
            self.assertAlmostEqual(sine_run.word_difference(both, bits), peak)

    def test_flip_before_the_filter_filled_is_ignored(self):
        bits = alternating()
        self.assertEqual(sine_run.word_difference(bits, flipped(bits, 0)), 0.0)
        self.assertGreater(sine_run.word_difference(bits, flipped(bits, 127)), 0.0)

    def test_filled_words_only(self):
        first, second = sine_run.words(alternating(), alternating())
        self.assertEqual(len(first), LENGTH // 128 - 3)
        self.assertTrue(np.all(first == 0))


class Garbled(unittest.TestCase):
    def test_lengths_differ(self):
        for check in (sine_run.agreement, sine_run.word_difference):
            with self.assertRaises(ValueError):
                check(alternating(), alternating(LENGTH - 1))

    def test_values_other_than_bits(self):
        bad = alternating().astype(float)
        bad[10] = 0.5
        for check in (sine_run.agreement, sine_run.word_difference):
            with self.assertRaises(ValueError):
                check(alternating(), bad)
            with self.assertRaises(ValueError):
                check(alternating() * 2, alternating())

    def test_empty_or_not_a_row(self):
        with self.assertRaises(ValueError):
            sine_run.agreement([], [])
        with self.assertRaises(ValueError):
            sine_run.agreement(np.ones((2, 8)), np.ones((2, 8)))

    def test_too_short_for_a_filled_word(self):
        with self.assertRaises(ValueError):
            sine_run.word_difference(alternating(3 * 128 + 127), alternating(3 * 128 + 127))


class Amplitude(unittest.TestCase):
    def test_pure_tone_with_offset(self):
        tone = 2 / 640
        time = np.arange(640)
        self.assertAlmostEqual(sine_run.amplitude(0.1 * np.sin(2 * np.pi * tone * time + 0.3) + 0.05, tone), 0.1)
        self.assertAlmostEqual(sine_run.amplitude(0.2 * np.cos(2 * np.pi * tone * time) - 0.05, tone), 0.2)

    def test_whole_periods_only(self):
        # a tail of a third period that is not a sine is left out
        tone = 1 / 300
        record = 0.1 * np.sin(2 * np.pi * tone * np.arange(700))
        record[600:] = 5.0
        self.assertAlmostEqual(sine_run.amplitude(record, tone), 0.1)

    def test_ideal_bitstream(self):
        # without the window the error reaches 0.2 % at some start phases
        tone = 2 / 2560
        level = 0.4 * 10 ** (-3 / 20)
        phases = np.linspace(0, 2 * np.pi, 8, endpoint=False)
        bits = ideal(level * np.sin(2 * np.pi * tone * np.arange(2560) + phases[:, None]))
        for row in bits:
            self.assertAlmostEqual(sine_run.amplitude(sine_run.volts(row), tone) / level, 1.0, delta=5e-4)
            self.assertLess(sine_run.amplitude(sine_run.volts(row), 3 * tone), 0.01)

    def test_no_whole_period(self):
        with self.assertRaises(ValueError):
            sine_run.amplitude(np.zeros(100), 2 / 640)

    def test_not_finite(self):
        record = np.zeros(640)
        record[5] = np.nan
        with self.assertRaises(ValueError):
            sine_run.amplitude(record, 2 / 640)


class CycleCount(unittest.TestCase):
    def test_default_and_given(self):
        self.assertEqual(sine_run.cycle_count(None), 2560)
        self.assertEqual(sine_run.cycle_count("640"), 640)

    def test_refused(self):
        for text in ("512", "100", "lots", ""):
            with self.assertRaises(MeasureError):
                sine_run.cycle_count(text)


def run(inputs, bits, points=40, extra_cycles=0, glitch=False):
    """Columns of a run from t = 0: bits[k] on bs through the falling clock edge of cycle k, the input held at
    inputs[k] around the end of phase 1 of cycle k, and phi1e following clk high one time point late,
    with glitch a second time low in each phase 1."""
    cycles = len(bits) + extra_cycles
    time = np.arange(0, (cycles + 0.6) * PERIOD, PERIOD / points)
    clock = synthetic.clock(time)
    cycle = np.floor(time / PERIOD - 0.5).astype(int)
    level = np.array([bits[k] if 0 <= k < len(bits) else 0 for k in cycle], dtype=float)
    # the input is inputs[k] only from the middle of phase 1 to the middle of phase 2 of cycle k, and 0.35 V between
    held = np.floor(time / PERIOD - 0.75).astype(int)
    window = np.mod(time / PERIOD - 0.75, 1.0) < 0.5
    differential = np.array([inputs[k] if 0 <= k < len(inputs) else 0.0 for k in held])
    differential[~window] = 0.35
    phase = np.roll(clock, 1)
    phase[0] = 0.0
    if glitch:
        phase[(np.mod(time / PERIOD, 1.0) > 0.7) & (np.mod(time / PERIOD, 1.0) < 0.75)] = 0.0
    return {"time": time, "v(clk)": clock, "v(bs)": 1.2 * level, "v(inp_source)": 0.6 + differential / 2,
            "v(inn_source)": 0.6 - differential / 2, "v(xdut.phi1e)": phase}


class Circuit(unittest.TestCase):
    def setUp(self):
        self.inputs = 0.2 * np.sin(2 * np.pi * np.arange(60) / 30)
        self.bits = (np.arange(60) % 3 == 0).astype(np.uint8)

    def test_bits_and_inputs_by_cycle(self):
        bits, inputs = sine_run.circuit(run(self.inputs, self.bits), 60)
        np.testing.assert_array_equal(bits, self.bits)
        np.testing.assert_allclose(inputs, self.inputs, atol=1e-12)

    def test_more_cycles_than_asked_fail(self):
        with self.assertRaises(MeasureError):
            sine_run.circuit(run(self.inputs, self.bits, extra_cycles=2), 60)

    def test_fewer_cycles_than_asked_fail(self):
        with self.assertRaises(MeasureError):
            sine_run.circuit(run(self.inputs, self.bits), 61)

    def test_file_without_phase_fails(self):
        columns = run(self.inputs, self.bits)
        del columns["v(xdut.phi1e)"]
        with tempfile.TemporaryDirectory() as folder:
            synthetic.write(Path(folder) / "sine.txt", columns)
            with self.assertRaises(MeasureError):
                read(Path(folder) / "sine.txt", sine_run.NAMES)

    def test_two_phase_edges_in_a_cycle_fail(self):
        with self.assertRaises(MeasureError):
            sine_run.circuit(run(self.inputs, self.bits, glitch=True), 60)

    def test_model_of_an_ideal_loop_agrees(self):
        # a near-ideal model against the ideal loop's bits, and the same bits a cycle late
        level = 0.4 * 10 ** (-3 / 20)
        inputs = level * np.sin(2 * np.pi * 2 * np.arange(640) / 640)
        expected = ideal(inputs)[0]
        bits, sampled = sine_run.circuit(run(inputs, expected, points=16), 640)
        curve = np.linspace(-10, 10, 201)
        first = Integrator(0.5, curve, curve * 1e-9, 1.5e-12)
        second = Integrator(0.5, curve, curve * 1e-9, 0.25e-12)
        model = simulate(sampled[None, :], first, second, Comparator())[0]
        found = sine_run.figures(bits, sampled, model, 640)
        self.assertEqual(found["agreement"], 1.0)
        self.assertEqual(found["word_delta_pct"], 0.0)
        self.assertAlmostEqual(found["input_amplitude_v"], level, delta=1e-9)
        self.assertAlmostEqual(found["amplitude_v"], found["model_amplitude_v"])
        late = np.concatenate([[0], bits[:-1]])
        self.assertLess(sine_run.agreement(late, model), 0.9)


if __name__ == "__main__":
    unittest.main()
