"""Conversions read back from a whole-converter bench's waveform file."""

from measure import MeasureError, codes_at, crossings, read_wrdata, value_at

CODE_BITS = [f"code{k}" for k in range(9, -1, -1)]

# code bits are read this long after eoc rises
READ_DELAY = 0.3e-9


def conversions(path, vdd):
    """(differential input at its sampling edge, output code) for each eoc."""
    return conversions_in(read_wrdata(path, ["clk", "eoc", "source_p", "source_n"] + CODE_BITS), vdd)


def conversions_in(data, vdd):
    time = data["time"]
    samples = crossings(time, data["clk"], vdd / 2, rising=True)
    ends = crossings(time, data["eoc"], vdd / 2, rising=True)
    if ends.size == 0:
        raise MeasureError("no end of conversion")
    codes = codes_at(data, ends + READ_DELAY, CODE_BITS, vdd / 2)
    results = []
    for end, code in zip(ends, codes):
        before = samples[samples < end]
        if before.size == 0:
            raise MeasureError(f"eoc at {end * 1e9:.1f} ns has no sampling edge before it")
        edge = before[-1]
        differential = value_at(time, data["source_p"] - data["source_n"], edge)
        results.append((float(differential), code))
    return results

