import numpy as np
import pytest

from hayret import post, stimulus

VDD = 1.8
STEP = 50e-12


def synthetic(same_cycle_word):
    """Outputs that settle half a cycle after each clk fall to the word given for each read."""
    program = stimulus.same_address_program()
    time = np.arange(0, program.end(), STEP)
    points = stimulus.clock_points(program)
    clock = np.interp(time, [at for at, _ in points], [VDD if level == "{vdd}" else float(level) for _, level in points])
    bits = np.zeros((stimulus.BITS, len(time)))
    for read in program.reads:
        word = same_cycle_word if read.cycle == program.marks["same"] else read.expected
        after = time > read.fall() + 2e-9
        for bit in range(stimulus.BITS):
            bits[bit, after] = VDD * ((word >> bit) & 1)
    return time, [clock] + list(bits)


def printed(run, capsys, time, columns):
    table = np.column_stack([value for column in columns for value in (time, column)])
    np.savetxt(run / "same_address.txt", table)
    post.same_address()
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in capsys.readouterr().out.splitlines()}


@pytest.mark.parametrize("word, old, new", [(0xFFFF, 16, 8), (stimulus.CHECKERBOARD, 8, 16), (0x00FF, 8, 8)])
def test_bits_are_counted_against_old_and_new(run, capsys, word, old, new):
    figures = printed(run, capsys, *synthetic(word))
    assert (figures["same_old_bits"], figures["same_new_bits"]) == (old, new)
    assert figures["same_word"] == word
    assert figures["errors"] == 0
