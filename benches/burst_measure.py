import argparse
import math
import os
import sys
import warnings
from dataclasses import dataclass

import numpy


COLUMNS = ["time", "env", "cmp", "clk_lv", "data_lv", "rx_clk", "rx_data"]
SYMBOL_PERIOD = 50e-6
ONE_LONGER_THAN = 25e-6
ENVELOPE_LEVEL = 0.5


class MeasureError(Exception):
    pass


@dataclass
class Symbol:
    number: int
    bit: int
    start: float
    end: float

    def contains(self, moment):
        return self.start <= moment < self.end

    def name(self):
        return f"symbol {self.number} ({self.bit})"


def note(message):
    print(f"burst_measure: {message}", file=sys.stderr)


def is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


# input

def read_waveforms(path):
    header_number = read_header(path)
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            data = numpy.loadtxt(path, skiprows=header_number, comments=None, ndmin=2)
    except ValueError:
        data = None

    # the fast reader gives no line numbers, so a file it rejects is read again line by line for the message
    if data is None or not is_sound(data):
        check_rows(path, header_number)
        raise MeasureError(f"{path}: data rows cannot be read")
    return dict(zip(COLUMNS, data.T))


def read_header(path):
    try:
        with open(path) as handle:
            for number, line in enumerate(handle, 1):
                header = line.split()
                if header:
                    break
            else:
                raise MeasureError(f"{path} is empty")
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}")

    if all(is_number(name) for name in header):
        raise MeasureError(f"{path} line {number}: no header line of vector names")
    if len(header) != len(COLUMNS):
        raise MeasureError(f"{path} line {number}: header has {len(header)} names, expected {len(COLUMNS)}")
    return number


def is_sound(data):
    return (
        data.shape[1] == len(COLUMNS)
        and data.shape[0] >= 2
        and numpy.isfinite(data).all()
        and (numpy.diff(data[:, 0]) > 0).all()
    )


def check_rows(path, header_number):
    with open(path) as handle:
        lines = handle.read().splitlines()

    rows = 0
    previous = None
    for number, line in enumerate(lines[header_number:], header_number + 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(COLUMNS):
            raise MeasureError(f"{path} line {number}: {len(fields)} columns, expected {len(COLUMNS)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path} line {number}: non-numeric value")
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path} line {number}: value is not finite")
        if previous is not None and values[0] <= previous:
            raise MeasureError(f"{path} line {number}: time does not increase")
        previous = values[0]
        rows += 1
    if rows < 2:
        raise MeasureError(f"{path} has {rows} data rows, at least 2 needed")


def read_rail(option, option_name, variable):
    if option is not None:
        text, source = option, option_name
    else:
        text, source = os.environ.get(variable), variable
        if text is None or not text.strip():
            raise MeasureError(f"rail missing: give {option_name} or set {variable}")
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{source} is not a number: {text!r}")
    if not math.isfinite(value) or value <= 0:
        raise MeasureError(f"{source} must be a positive voltage, got {text!r}")
    return value


# crossings

def crossings(time, values, level):
    above = values > level
    index = numpy.flatnonzero(above[1:] != above[:-1])
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    moments = time[index] + fraction * (time[index + 1] - time[index])
    rising = above[index + 1]
    return moments, rising


def rising_crossings(time, values, level):
    moments, rising = crossings(time, values, level)
    return moments[rising]


def pulses(time, values, level):
    moments, rising = crossings(time, values, level)
    starts = list(moments[rising])
    ends = list(moments[~rising])
    if values[0] > level:
        starts.insert(0, time[0])
    if values[-1] > level:
        ends.append(time[-1])
    return list(zip(starts, ends))


def find_symbols(time, envelope):
    envelope_pulses = pulses(time, envelope, ENVELOPE_LEVEL)
    if not envelope_pulses:
        raise MeasureError("no pulse in env")

    symbols = []
    for index, (start, end) in enumerate(envelope_pulses):
        if index + 1 < len(envelope_pulses):
            window_end = envelope_pulses[index + 1][0]
        else:
            window_end = start + SYMBOL_PERIOD
        bit = 1 if end - start > ONE_LONGER_THAN else 0
        symbols.append(Symbol(index + 1, bit, start, window_end))
    return symbols


# figures

def count_symbols_ok(symbols, clock_rises, time, data, vlogic):
    count = 0
    for symbol in symbols:
        edges = [moment for moment in clock_rises if symbol.contains(moment)]
        if len(edges) != 1:
            note(f"{symbol.name()}: {len(edges)} rising rx_clk edges in its window")
            continue
        level = numpy.interp(edges[0], time, data)
        right = level > vlogic / 2 if symbol.bit else level < vlogic / 2
        if not right:
            note(f"{symbol.name()}: rx_data {level:.3g} V at the clock edge")
            continue
        count += 1
    return count


def count_extra_edges(symbols, clock_rises):
    extra = [moment for moment in clock_rises if not any(symbol.contains(moment) for symbol in symbols)]
    for moment in extra:
        note(f"rising rx_clk edge outside the symbol windows at {moment * 1e6:.3f} us")
    return len(extra)


def comparator_widths(symbols, comparator_pulses):
    # several comparator pulses in one window count as the worst one: the shortest for a one, the longest for a zero
    widths = {}
    for symbol in symbols:
        inside = [end - start for start, end in comparator_pulses if symbol.contains(start)]
        if not inside:
            widths[symbol.number] = 0.0
        elif symbol.bit:
            widths[symbol.number] = min(inside)
        else:
            widths[symbol.number] = max(inside)
    return widths


def decision_times(ones, time, comparator, data, vdd):
    comparator_rises = rising_crossings(time, comparator, vdd / 2)
    data_rises = rising_crossings(time, data, vdd / 2)

    decisions = []
    for symbol in ones:
        starts = [moment for moment in comparator_rises if symbol.contains(moment)]
        if not starts:
            note(f"{symbol.name()}: no rising cmp crossing, decision time not measured")
            return None
        decided = [moment for moment in data_rises if symbol.contains(moment) and moment >= starts[0]]
        if not decided:
            note(f"{symbol.name()}: no rising data_lv crossing after cmp rose, decision time not measured")
            return None
        decisions.append(decided[0] - starts[0])
    return decisions


def setup_and_hold(clock_edges, time, data, vlogic):
    data_crossings, _ = crossings(time, data, vlogic / 2)
    setups = []
    holds = []
    for moment in clock_edges:
        before = data_crossings[data_crossings <= moment]
        after = data_crossings[data_crossings > moment]
        setups.append(moment - (before[-1] if before.size else time[0]))
        holds.append((after[0] if after.size else time[-1]) - moment)
    return setups, holds


def shifter_delays(time, source, target, vdd, vlogic, source_name, target_name):
    source_moments, source_rising = crossings(time, source, vdd / 2)
    target_moments, target_rising = crossings(time, target, vlogic / 2)

    delays = []
    for index, (moment, rising) in enumerate(zip(source_moments, source_rising)):
        limit = source_moments[index + 1] if index + 1 < len(source_moments) else math.inf
        matching = (target_rising == rising) & (target_moments >= moment) & (target_moments < limit)
        if not matching.any():
            direction = "rising" if rising else "falling"
            note(f"{direction} {source_name} crossing at {moment * 1e6:.3f} us has no matching {target_name} crossing")
            return None
        delays.append(target_moments[matching][0] - moment)
    return delays


def measure(waves, vdd, vlogic):
    time = waves["time"]
    symbols = find_symbols(time, waves["env"])
    ones = [symbol for symbol in symbols if symbol.bit]
    zeros = [symbol for symbol in symbols if not symbol.bit]
    clock_rises = rising_crossings(time, waves["rx_clk"], vlogic / 2)
    figures = {}

    # decoding
    figures["symbols_ok"] = count_symbols_ok(symbols, clock_rises, time, waves["rx_data"], vlogic)
    figures["extra_edges"] = count_extra_edges(symbols, clock_rises)

    # comparator pulse widths
    comparator_pulses = pulses(time, waves["cmp"], vdd / 2)
    widths = comparator_widths(symbols, comparator_pulses)
    if ones:
        figures["one_width_min_us"] = min(widths[symbol.number] for symbol in ones) * 1e6
    else:
        note("no ones in the burst, one_width_min_us not measured")
    if zeros:
        figures["zero_width_max_us"] = max(widths[symbol.number] for symbol in zeros) * 1e6
    else:
        note("no zeros in the burst, zero_width_max_us not measured")

    # decision time
    if ones:
        decisions = decision_times(ones, time, waves["cmp"], waves["data_lv"], vdd)
        if decisions is not None:
            figures["decision_min_us"] = min(decisions) * 1e6
            figures["decision_max_us"] = max(decisions) * 1e6
    else:
        note("no ones in the burst, decision time not measured")

    # setup and hold at the flop
    window_edges = [moment for moment in clock_rises if any(symbol.contains(moment) for symbol in symbols)]
    if window_edges:
        setups, holds = setup_and_hold(window_edges, time, waves["rx_data"], vlogic)
        figures["setup_min_us"] = min(setups) * 1e6
        figures["hold_min_us"] = min(holds) * 1e6
    else:
        note("no rising rx_clk edge in any symbol window, setup and hold not measured")

    # level shifters
    clock_delays = shifter_delays(time, waves["clk_lv"], waves["rx_clk"], vdd, vlogic, "clk_lv", "rx_clk")
    data_delays = shifter_delays(time, waves["data_lv"], waves["rx_data"], vdd, vlogic, "data_lv", "rx_data")
    if clock_delays is not None and data_delays is not None:
        if clock_delays or data_delays:
            figures["shifter_delay_max_us"] = max(clock_delays + data_delays) * 1e6
        else:
            note("no clk_lv or data_lv crossing, shifter delay not measured")


    return figures


def decoded_stream(waves, vlogic):
    time = waves["time"]
    lines = []
    for moment in rising_crossings(time, waves["rx_clk"], vlogic / 2):
        bit = int(numpy.interp(moment, time, waves["rx_data"]) > vlogic / 2)
        lines.append(f"rx_clk rises at {moment * 1e6:8.3f} us, rx_data {bit}")
    return lines


def format_figure(value):
    if isinstance(value, int):
        return str(value)
    return f"{value:.6g}"


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Measure the burst bench's waveforms.")
    parser.add_argument("path", nargs="?", help="wrdata file, default $SIGNOFF_DIR/burst.dat")
    parser.add_argument("--vdd", help="receiver rail in V, default $SIGNOFF_VDD")
    parser.add_argument("--vlogic", help="logic rail in V, default $SIGNOFF_VLOGIC")
    parser.add_argument("--decoded", action="store_true", help="also list each clock edge and its data bit")
    options = parser.parse_args(arguments)

    try:
        path = options.path
        if path is None:
            directory = os.environ.get("SIGNOFF_DIR")
            if not directory:
                raise MeasureError("no file given and SIGNOFF_DIR is not set")
            path = os.path.join(directory, "burst.dat")
        vdd = read_rail(options.vdd, "--vdd", "SIGNOFF_VDD")
        vlogic = read_rail(options.vlogic, "--vlogic", "SIGNOFF_VLOGIC")
        waves = read_waveforms(path)
        figures = measure(waves, vdd, vlogic)
    except MeasureError as error:
        note(f"error: {error}")
        return 1

    if options.decoded:
        for line in decoded_stream(waves, vlogic):
            print(line)
    for name, value in figures.items():
        print(f"{name} = {format_figure(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
