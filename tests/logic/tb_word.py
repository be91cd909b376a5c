"""Word path and PRBS7 checker of rx_logic."""

import cocotb
from cocotb import start_soon
from cocotb.triggers import Timer

from harness import HALF_WORD_PS, PRBS_CLEAR, WORD_PS, Harness, now_ps, pack, record

TOPLEVEL = "rx_logic"
RELEASE_OFFSETS_PS = [0, 1000, 2000, 3000, 4000, 5000, 6000, 7000]
VALID_WITHIN_WORDS = 6
PRBS_ERRORS_PLANTED = 5


def prbs7_bits(count):
    """PRBS7 (x^7 + x^6 + 1) bits, b[n] = b[n-7] xor b[n-6]."""
    bits = [1] * 7
    while len(bits) < count:
        bits.append(bits[-7] ^ bits[-6])
    return bits[:count]


async def feed(harness, first, count, half_word):
    """Present half_word(n) at every clk250 edge n from first on."""
    for n in range(first, first + count):
        d, e = half_word(n)
        await harness.present(n, d, e)


def check_words(harness, release_ps, since_ps=None):
    """Check every word after the release against the half-words presented.

    Words before since_ps, when given, only count toward word_valid.

    Returns the worst time from the clk250 edge that captured a word's first
    half-word to the word register's update with it, in ps.
    """
    after = [(t, valid, word) for t, valid, word in harness.words if t > release_ps]
    valid_times = [t for t, valid, _ in after if valid == "1"]
    assert valid_times, "word_valid never rose after the release"
    first_valid = valid_times[0]
    assert first_valid - release_ps <= VALID_WITHIN_WORDS * WORD_PS, \
        f"word_valid rose {(first_valid - release_ps) / 1000:.1f} ns after the release"

    # Match each valid word with the two half-words it holds
    by_value = {}
    for n, (d, _) in harness.presented.items():
        by_value.setdefault(d, []).append(n)
    worst = 0
    previous = None
    for t, valid, word in after:
        if t < first_valid or (since_ps is not None and t < since_ps):
            continue
        assert valid == "1", f"word_valid fell at {t} ps"
        assert word is not None, f"word unknown at {t} ps"
        older = [n for n in by_value.get(word & 0xFF, [])
                 if harness.edge_ps(n + 1) <= t and harness.presented.get(n + 1, (None,))[0] == word >> 8]
        assert older, f"word {word:#06x} at {t} ps holds no two half-words presented in order"
        n = max(older)
        assert harness.edge_ps(n) > release_ps, f"word at {t} ps holds a half-word taken before the release"
        assert not harness.is_a(n), f"word at {t} ps starts with the half-word of an A edge"
        if previous is not None:
            assert n == previous + 2, f"word at {t} ps starts at edge {n}, the word before at edge {previous}"
        previous = n
        worst = max(worst, t - harness.edge_ps(n))
    return worst


@cocotb.test()
@cocotb.parametrize(release_ps=RELEASE_OFFSETS_PS)
async def word_order_after_reset(dut, release_ps):
    harness = Harness(dut)
    await harness.start()
    await harness.reset()

    # Send a count of half-words, each value unique over 256 of them
    first = harness.next_edge() + 1
    feeder = start_soon(feed(harness, first, 40 * 2, lambda n: (n % 256, (n * 37) % 256)))

    # Assert reset mid-run, release it in the given phase of clk125
    await harness.words_pass(10)
    await Timer(2300, "ps")
    dut.rst_n.value = 0
    await harness.words_pass(3)
    if release_ps:
        await Timer(release_ps, "ps")
    dut.rst_n.value = 1
    release = now_ps()
    in_reset = [t for t, valid, _ in harness.words if release - 2 * WORD_PS < t < release and valid != "0"]
    assert not in_reset, f"word_valid high under reset at {in_reset[0]} ps"
    dut._log.info(f"reset released {release_ps} ps after a clk125 edge")

    # Check the words against the half-words sent
    await feeder
    worst = check_words(harness, release)
    record("logic_word_ns", worst / 1000, f"word_order_after_reset/{release_ps}")
    dut._log.info(f"logic_word_ns = {worst / 1000:.3f}")
    harness.check()


@cocotb.test()
async def prbs7_checker(dut):
    harness = Harness(dut)
    await harness.start()
    await harness.reset()

    # Send PRBS7, flipping the bits listed in errors
    bits = prbs7_bits(8 * 400)
    errors = set()
    first = harness.next_edge() + 1

    def half_word(n):
        chunk = bits[8 * (n - first): 8 * (n - first) + 8]
        chunk = [bit ^ (8 * (n - first) + k in errors) for k, bit in enumerate(chunk)]
        return pack(chunk), 0

    feeder = start_soon(feed(harness, first, 400, half_word))

    # Clear, then expect no error on clean PRBS7
    await harness.words_pass(8)
    await harness.write("CTRL", PRBS_CLEAR)
    await harness.words_pass(40)
    count = await harness.read("PRBS_ERRORS")
    synchronised = await harness.read("PRBS_STATUS")
    dut._log.info(f"clean PRBS7: {count} errors, synchronised {synchronised}")
    assert count == 0, f"{count} errors counted on clean PRBS7"
    assert synchronised & 1, "checker not synchronised on clean PRBS7"

    # Plant single-bit errors three words apart
    start = 8 * (harness.next_edge() + 8 - first)
    errors.update(start + 3 + 48 * j + j for j in range(PRBS_ERRORS_PLANTED))
    await harness.words_pass(3 * PRBS_ERRORS_PLANTED + 12)
    count = await harness.read("PRBS_ERRORS")
    dut._log.info(f"{PRBS_ERRORS_PLANTED} errors planted, {count} counted")
    assert count == PRBS_ERRORS_PLANTED, f"{count} errors counted for {PRBS_ERRORS_PLANTED} planted"

    # Clear the count
    await harness.write("CTRL", PRBS_CLEAR)
    await harness.words_pass(20)
    count = await harness.read("PRBS_ERRORS")
    assert count == 0, f"{count} errors left after PRBS_CLEAR"
    feeder.cancel()
    harness.check()


@cocotb.test()
async def word_latency_steady(dut):
    harness = Harness(dut)
    await harness.start()
    release = await harness.reset()

    # Run a count of half-words from reset
    first = harness.next_edge()
    await feed(harness, first, 64, lambda n: (n % 256, 0))
    await harness.words_pass(2)
    worst = check_words(harness, release, harness.edge_ps(first) + WORD_PS + HALF_WORD_PS)
    record("logic_word_ns", worst / 1000, "word_latency_steady")
    dut._log.info(f"logic_word_ns = {worst / 1000:.3f}, clk250 period {HALF_WORD_PS / 1000:g} ns")
    harness.check()
