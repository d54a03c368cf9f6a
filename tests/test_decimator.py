import unittest
from pathlib import Path

import numpy as np

from measure import decimator as bench
from measure.waveform import MeasureError
from model import decimator, modulator

CASES = Path(__file__).parent / "cases"
FULL = 2 ** 21


class Model(unittest.TestCase):
    def test_held_ones_reads_largest_once_filled(self):
        words = decimator.decimate(np.ones(1024, dtype=np.uint8))
        self.assertEqual(list(words[:3]), [333375, 1731010, FULL - 1])
        self.assertTrue(np.all(words[3:] == FULL - 1))

    def test_held_zeros_reads_smallest_once_filled(self):
        words = decimator.decimate(np.zeros(1024, dtype=np.uint8))
        self.assertEqual(list(words[:3]), [-333375, -1731010, -FULL + 1])
        self.assertTrue(np.all(words[3:] == -FULL))

    def test_alternating_stream_reads_zero(self):
        for pattern in ([1, 0], [0, 1]):
            words = decimator.decimate(np.tile(pattern, 640))
            self.assertTrue(np.all(words[3:] == 0), pattern)

    def test_density_sets_the_gain(self):
        for pattern, density in (([1, 1, 1, 0], 0.75), ([1, 0, 0, 0], 0.25), ([1, 1, 0, 1, 1, 0, 1, 1], 0.75)):
            words = decimator.decimate(np.tile(pattern, 1280 // len(pattern)))
            self.assertTrue(np.all(words[3:] == round((2 * density - 1) * FULL)), pattern)

    def test_ideal_modulator_dc_input(self):
        volts = -0.13
        words = decimator.decimate(modulator.ideal(np.full(128 * 20, volts))[0])
        expected = volts / modulator.FULL_SCALE * FULL
        self.assertLess(np.max(np.abs(words[3:] - expected)), 1e-3 * FULL)

    def test_one_word_for_every_128_bits(self):
        for length, count in ((127, 0), (128, 1), (1000, 7), (1024, 8)):
            self.assertEqual(len(decimator.decimate(np.zeros(length, dtype=int))), count)

    def test_first_word_covers_bits_up_to_124(self):
        base = decimator.decimate(np.zeros(256, dtype=int))
        for index, first, second in ((0, 15750, 17012), (124, 2, 16764), (125, 0, 16512)):
            bits = np.zeros(256, dtype=int)
            bits[index] = 1
            step = decimator.decimate(bits) - base
            self.assertEqual(list(step), [first, second], index)

    def test_garbled_streams_raise(self):
        for bits in ([0, 1, 2] * 100, [0, -1] * 200, [], np.full(256, 0.5), np.ones((2, 256), dtype=int), ["1"] * 256):
            with self.assertRaises(ValueError):
                decimator.decimate(bits)


class Parse(unittest.TestCase):
    def text(self, name):
        return (CASES / name).read_text()

    def test_bench_summary(self):
        self.assertEqual(bench.parse_bench(self.text("decimator_tb.log")), (48, 48, 0))
        self.assertEqual(bench.parse_bench(self.text("decimator_tb_mismatch.log")), (24, 24, 21))

    def test_reset_summary(self):
        self.assertEqual(bench.parse_reset(self.text("decimator_reset_tb.log")), (400, 3, 0))

    def test_missing_summary_raises(self):
        text = self.text("decimator_tb.log")
        for broken in ("", text.replace("summary", "totals"), text + text):
            with self.assertRaises(MeasureError):
                bench.parse_bench(broken)
        with self.assertRaises(MeasureError):
            bench.parse_reset("")

    def test_garbled_number_raises(self):
        with self.assertRaises(MeasureError):
            bench.parse_bench(self.text("decimator_tb.log").replace("failures 0", "failures 0x"))
        with self.assertRaises(MeasureError):
            bench.parse_reset(self.text("decimator_reset_tb.log").replace("unknown 0", "unknown -1"))

    def test_error_line_raises(self):
        error = "ERROR: decimator_tb.sv:45: $readmemb: Unable to open tone.bits for reading.\n"
        with self.assertRaises(MeasureError):
            bench.parse_bench(error + self.text("decimator_tb.log"))
        with self.assertRaises(MeasureError):
            bench.parse_reset("FATAL: decimator_reset_tb.sv:40: stop\n" + self.text("decimator_reset_tb.log"))


class Reference(unittest.TestCase):
    def test_held_words_must_settle(self):
        bench.check_held("ones", np.array([1, 2, 3, 2097151, 2097151]), bench.HELD_ONES)
        for words in (np.array([1, 2, 3, 2097151, 2097152]), np.array([1, 2, 3, -2097152]), np.array([1, 2, 3])):
            with self.assertRaises(MeasureError):
                bench.check_held("ones", words, bench.HELD_ONES)

    def test_stimuli_fill_whole_words(self):
        for name, bits in bench.stimuli().items():
            self.assertEqual(len(bits) % decimator.RATIO, 0, name)
            self.assertGreater(len(bits), 3 * 382, name)
            self.assertTrue(set(np.unique(bits)) <= {0, 1}, name)


if __name__ == "__main__":
    unittest.main()
