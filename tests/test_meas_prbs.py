from conftest import expect_failure


def reference(count):
    bits = []
    state = [1] * 7
    for _ in range(count):
        feedback = state[6] ^ state[5]
        state = [feedback] + state[:6]
        bits.append(feedback)
    return bits


def test_first_bits(meas):
    result = meas("prbs7", "--bits", 20)
    assert result.status == 0, result.stderr
    assert result.stdout == "00000010000011000010\n"


def test_period_and_recurrence(meas):
    result = meas("prbs7", "--bits", 400)
    assert result.status == 0, result.stderr
    bits = [int(c) for c in result.stdout.strip()]
    assert bits == reference(400)
    assert bits[:127] == bits[127:254]
    assert sum(bits[:127]) == 64
    assert all(bits[n] == bits[n - 7] ^ bits[n - 6] for n in range(7, 400))
    assert all(bits[shift:shift + 127] != bits[:127] for shift in range(1, 127))


def test_even_bits_are_prbs7(meas):
    bits = [int(c) for c in meas("prbs7", "--bits", 508).stdout.strip()]
    even = bits[0::2]
    assert all(even[n] == even[n - 7] ^ even[n - 6] for n in range(7, len(even)))


def test_bad_counts(meas):
    expect_failure(meas("prbs7", "--bits", 0), "--bits")
    expect_failure(meas("prbs7", "--bits", "12x"), "not a whole number")
    expect_failure(meas("prbs7"), "missing option --bits")
    expect_failure(meas("prbs7", "--bits", 8, "--seed", 3), "unknown option")
