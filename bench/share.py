import argparse
import bisect
import math
import os
import re
import subprocess
import sys

from oxide import NUMBER as NUMBER_REGEX, Failure, logical, number, read, read_raw, values

HALVES = ('p', 'n')
RUNS = ('0s', '1s')

# X is read before the edge, and each decay is fitted where the sharing has
# long settled and clear of the clock edges
X_BEFORE = 0.5e-9
PHASE2_START = 0.2
PHASE1_START = 0.05
EDGE_CLEAR = 1e-9
AFTER_FALL = 4e-9
SAMPLES = 40
SETTLE = 0.1
SHARE_GRID = 0.01e-9
SHARE_FROM, SHARE_TO = 0.3, 0.03

ERROR = re.compile(r'^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|'
                   r'interrupted due to error|Timestep too small|no such command|'
                   r'^Undefined parameter|Unable to open input file', re.MULTILINE)
MIM = 'sky130_fd_pr__cap_mim_m3_1'
NUMBER = NUMBER_REGEX.pattern


# waveforms

class Wave:
    def __init__(self, plot, path):
        variables, points, values = plot
        width = len(variables)
        self.path = path
        self.columns = {name: values[index::width] for index, (name, _) in enumerate(variables)}
        self.time = self.columns['time']
        if points < 2 or any(b < a for a, b in zip(self.time, self.time[1:])):
            raise Failure(f'{path}: the time points run backwards')

    def column(self, name):
        if name not in self.columns:
            raise Failure(f'{self.path} holds no {name}')
        return self.columns[name]

    def at(self, name, time):
        values = self.column(name)
        if not self.time[0] <= time <= self.time[-1]:
            raise Failure(f'{self.path} ends at {self.time[-1] * 1e9:.4g} ns, before {time * 1e9:.4g} ns')
        right = min(max(bisect.bisect_right(self.time, time), 1), len(self.time) - 1)
        left = right - 1
        span = self.time[right] - self.time[left]
        if span <= 0:
            return values[right]
        return values[left] + (time - self.time[left]) / span * (values[right] - values[left])

    # the 50 % points of a clock, rising, falling or both
    def edges(self, name, rising=None):
        values = self.column(name)
        level = (max(values) + min(values)) / 2
        found = []
        for k in range(1, len(values)):
            before, after = values[k - 1] - level, values[k] - level
            up, down = before < 0 <= after, before > 0 >= after
            if (up or down) if rising is None else (up if rising else down):
                found.append(self.time[k - 1] + (self.time[k] - self.time[k - 1]) * before / (before - after))
        return found


# one half of two circuits that differ in one bit: two copies in one run,
# or one copy in two runs
class Pair:
    def __init__(self, changed, unchanged, names):
        self.changed, self.unchanged, self.names = changed, unchanged, names
        self.rising, self.falling = changed.edges('v(phi2)', True), changed.edges('v(phi2)', False)
        self.bit = changed.edges('v(d)')

    def difference(self, node, time):
        changed, unchanged = self.names[node]
        return self.changed.at(changed, time) - self.unchanged.at(unchanged, time)

    def level(self, node, time):
        return self.unchanged.at(self.names[node][1], time)

    # exp fitted to the FB difference; its value at any time and its decay
    def fit(self, start, stop):
        times = window(start, stop)
        return decay(times, [self.difference('fb', time) for time in times], 'the FB difference')


def window(start, stop):
    if stop <= start:
        raise Failure(f'no time to fit a decay between {start * 1e9:.4g} and {stop * 1e9:.4g} ns')
    return [start + (stop - start) * k / (SAMPLES - 1) for k in range(SAMPLES)]


# one exponential through values of one sign, by a straight line through
# their logarithms; its value at any time, its decay and its worst residual
def decay(times, values, what):
    start, stop = times[0], times[-1]
    if not (all(value > 0 for value in values) or all(value < 0 for value in values)):
        raise Failure(f'{what} changes sign or is zero between {start * 1e9:.4g} and '
                      f'{stop * 1e9:.4g} ns, so it has no decay to fit')
    sign = 1 if values[0] > 0 else -1
    logs = [math.log(abs(value)) for value in values]
    middle = sum(times) / len(times)
    mean = sum(logs) / len(logs)
    slope = sum((t - middle) * (y - mean) for t, y in zip(times, logs)) / sum((t - middle) ** 2 for t in times)
    if slope >= 0:
        raise Failure(f'{what} grows between {start * 1e9:.4g} and {stop * 1e9:.4g} ns')
    worst = max(abs(y - mean - slope * (t - middle)) for t, y in zip(times, logs))
    return (lambda time: sign * math.exp(mean + slope * (time - middle))), -1 / slope, worst


def falling_after(pair, time):
    found = [edge for edge in pair.falling if edge > time]
    if not found:
        raise Failure(f'{pair.changed.path} ends before PHI2 falls after {time * 1e9:.4g} ns')
    return found[0]


# beta at the edge that shares the changed bit, and the loss of FB's
# charge across the next period's edges
def share(pair, edge=1, whole=True):
    if len(pair.rising) < edge + 1 + whole:
        raise Failure(f'{pair.changed.path} holds {len(pair.rising)} rising PHI2 edges, '
                      f'and {edge + 1 + whole} are needed')
    first = pair.rising[edge]
    ts = pair.rising[1] - pair.rising[0]
    end = falling_after(pair, first)
    step = pair.difference('x', first - X_BEFORE)
    if abs(step) < 0.1:
        raise Failure(f'X differs by {step * 1e3:.4g} mV before the edge at {first * 1e9:.4g} ns, '
                      'so the copies do not differ in its bit')

    # the selector's swing as D changes couples into X and FB, so FB may
    # differ a little before the edge, and the fit stops ahead of D
    before = pair.difference('fb', first - X_BEFORE)
    stop = min([end] + [time for time in pair.bit if time > first]) - EDGE_CLEAR
    phase2, decay2, residual = pair.fit(first + PHASE2_START * ts, stop)
    found = {'beta': (phase2(first) - before) / (step - before), 'step': step, 'before': before,
             'level': pair.level('fb', first - X_BEFORE), 'decay2': decay2, 'residual': residual}
    if not whole:
        return found

    # the next period: X alike in both, so FB alone holds the difference
    second = pair.rising[edge + 1]
    close = falling_after(pair, second)
    phase1, decay1, residual1 = pair.fit(end + PHASE1_START * ts, second - EDGE_CLEAR)
    next2, _, residual2 = pair.fit(second + PHASE2_START * ts, close - EDGE_CLEAR)
    after = pair.difference('fb', close + AFTER_FALL) * math.exp(AFTER_FALL / decay1)
    rising = next2(second) / phase1(second)
    falling = after / next2(close)
    found |= {'decay1': decay1, 'rising': rising, 'falling': falling,
              'retained': rising * falling / (1 - found['beta']),
              'tau': -(second - first) / math.log(phase1(second) / phase2(first)),
              'residual': max(residual, residual1, residual2)}
    return found


# row 5 on one copy and half: FB against the exponential fitted to the settled
# part of phase 2, and how much of X - FB is left, both at 0.1 Ts
def settling(wave, copy, half, edge, stop, vcm, ts):
    fb, x = f'v({copy}.fb{half})', f'v({copy}.x{half})'
    late = edge + SETTLE * ts
    before = wave.at(fb, edge - X_BEFORE)
    gap = wave.at(x, edge - X_BEFORE) - before
    if abs(gap) < 0.01:
        raise Failure(f'X and FB of {copy} {half} are {gap * 1e3:.3g} mV apart before the edge at '
                      f'{edge * 1e9:.4g} ns, so nothing is shared')
    times = window(edge + PHASE2_START * ts, stop)
    settled, decay2, residual = decay(times, [wave.at(fb, time) - vcm for time in times],
                                      f'FB of {copy} {half} less VCM')
    step = settled(edge) + vcm - before
    if step * gap <= 0:
        raise Failure(f'FB of {copy} {half} steps by {step * 1e3:+.3g} mV at {edge * 1e9:.4g} ns, '
                      f'away from X, which is {gap * 1e3:+.4g} mV from it')
    found = {'step': step, 'before': before, 'decay2': decay2, 'residual': residual,
             'error': abs(wave.at(fb, late) - vcm - settled(late)) / abs(step),
             'unfinished': abs(wave.at(x, late) - wave.at(fb, late)) / abs(gap)}

    # the sharing's own time constant, where X - FB falls from 30 % to 3 %
    grid = [edge + k * SHARE_GRID for k in range(int((late - edge) / SHARE_GRID) + 1)]
    ratios = [(wave.at(x, time) - wave.at(fb, time)) / gap for time in grid]
    first = next((k for k, ratio in enumerate(ratios) if ratio < SHARE_FROM), None)
    last = next((k for k, ratio in enumerate(ratios) if k > (first or 0) and ratio < SHARE_TO), len(grid) - 1)
    if first is None or grid[last] - grid[first] < 10 * SHARE_GRID:
        raise Failure(f'X - FB of {copy} {half} does not fall from {SHARE_FROM:.0%} to {SHARE_TO:.0%} of '
                      f'its gap within 0.1 Ts of the edge at {edge * 1e9:.4g} ns')
    sharing = window(grid[first], grid[last])
    _, found['share_decay'], _ = decay(sharing, [(wave.at(x, time) - wave.at(fb, time)) / gap for time in sharing],
                                       f'X - FB of {copy} {half}')
    return found


def mismatch_pct(positive, negative):
    return 100 * (positive - negative) / ((positive + negative) / 2)


# capacitance on X and FB from the netlist: the MIM units by the kit's model
# and every capacitor of the extraction, less those between X and FB, whose
# charge leaves as S2 joins them

def kit_lines(path, section=None, depth=0):
    if depth > 20:
        raise Failure(f'{path}: includes nest too deep')
    text = read(path, 'model file')
    if section is not None:
        found = re.search(rf'(?ims)^\.lib\s+{re.escape(section)}\s*$(.*?)^\.endl', text)
        if not found:
            raise Failure(f'{path} has no section {section}')
        text = found[1]
    for line in text.split('\n'):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == '.include':
            yield from kit_lines(os.path.join(os.path.dirname(path), words[1].strip('"\'')), None, depth + 1)
        elif len(words) >= 3 and words[0].lower() == '.lib':
            yield from kit_lines(os.path.join(os.path.dirname(path), words[1].strip('"\'')), words[2], depth + 1)
        else:
            yield line


def mim_model(header):
    lines = []
    for line in read(header, 'header').split('\n'):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == '.include':
            lines += kit_lines(words[1].strip('"\''))
        elif len(words) >= 3 and words[0].lower() == '.lib':
            lines += kit_lines(words[1].strip('"\''), words[2])
    text = '\n'.join(lines)
    spread = re.findall(rf'(?i)\bsw_mm_cmim\s*=\s*({NUMBER})', text)
    if not spread:
        raise Failure(f'the models of {header} set no sw_mm_cmim that can be read')
    values = {}
    for name in ('sw_cap_mim_ca', 'sw_cap_mim_dw'):
        found = re.findall(rf'(?im)^\.param\s+{name}\s*=\s*\{{\s*({NUMBER})\s*\+\s*corner_factor\s*\*\s*0(?:\.0*)?\s*\}}', text)
        if not found:
            raise Failure(f'the models of {header} set no {name} that can be read')
        values[name] = float(found[-1])
    model = re.search(rf'(?ims)^\.subckt\s+{MIM}\b(.*?)^\.ends', text)
    if not model or not re.search(r'wc\s*=\s*\{w\+sw_cap_mim_dw\*1e6\}', model[1]) \
            or not re.search(r'carea\s*=\s*\{sw_cap_mim_ca\*wc\*lc\b', model[1]):
        raise Failure(f'the models of {header} do not give {MIM} as area times sw_cap_mim_ca')
    if not re.search(r'AGAUSS\(0,\s*1(?:\.0*)?,\s*1\)\*sw_mm_cmim/sqrt\(wc\*lc\*mult\)', model[1]):
        raise Failure(f'the models of {header} do not give the mismatch of {MIM} as sw_mm_cmim over the root of its area')
    return values['sw_cap_mim_ca'], values['sw_cap_mim_dw'] * 1e6, float(spread[-1])


# each capacitor's nets, value and sigma of its mismatch
def capacitance(path, cell, area, grow, spread):
    inside = False
    found = []
    for line in logical(read(path, 'netlist')):
        words = line.split()
        keyword = words[0].lower()
        if keyword == '.subckt':
            inside = len(words) > 1 and words[1].lower() == cell
            continue
        if keyword == '.ends':
            inside = False
            continue
        if not inside:
            continue
        if keyword[0] == 'c':
            if len(words) < 4:
                raise Failure(f'{path}: capacitor "{line[:60]}" has no value')
            try:
                value = number(words[3], path)
            except Failure:
                raise Failure(f'{path}: capacitor "{line[:60]}" has no plain value')
            found.append((words[1], words[2], value, 0.0))
        elif keyword[0] == 'x' and any('cap_mim' in word.lower() for word in words):
            if words[3].lower() != MIM:
                raise Failure(f'{path}: "{line[:60]}" is not a {MIM}')
            try:
                size = values(words[4:], path)
                count = size.get('mult', 1.0) * size.get('m', 1.0)
                value = area * (size['w'] + grow) * (size['l'] + grow) * count
                sigma = value * spread / math.sqrt((size['w'] + grow) * (size['l'] + grow) * size.get('mult', 1.0))
            except (KeyError, Failure):
                raise Failure(f'{path}: "{line[:60]}" has no plain w and l')
            found.append((words[1], words[2], value, sigma))
    if not found:
        raise Failure(f'{path} holds no capacitor in a subcircuit {cell}')
    return found


def net_of(node):
    return node.split('__')[0].lower()


# beta, C_X and C_FB, and the relative sigma of beta from the MIM units' mismatch
def beta_by_hand(capacitors, half):
    x, fb = f'x{half}', f'fb{half}'
    sums, variances = {x: 0.0, fb: 0.0}, {x: 0.0, fb: 0.0}
    for one, two, value, sigma in capacitors:
        nets = {net_of(one), net_of(two)}
        if len(nets) == 2 and nets != {x, fb}:
            for net in nets & {x, fb}:
                sums[net] += value
                variances[net] += sigma ** 2
    if not sums[x] or not sums[fb]:
        raise Failure(f'no capacitor on {x.upper() if not sums[x] else fb.upper()} in the netlist')
    beta = sums[x] / (sums[x] + sums[fb])
    spread = (1 - beta) * math.sqrt(variances[x] / sums[x] ** 2 + variances[fb] / sums[fb] ** 2)
    return beta, sums[x], sums[fb], spread


# deck and run

def body(path):
    lines = read(path, 'deck').split('\n')
    ends = [k for k, line in enumerate(lines) if line.strip().lower() == '**.ends']
    if not ends or not any(line.strip().lower() == '.control' for line in lines[:ends[0]]):
        raise Failure(f'{path} is not a deck of xschem with a .control block before "**.ends"')
    return [line for line in lines[1:ends[0]] if not line.lower().startswith('**.subckt')]


def compose(deck, header, netlist, folder, title, name='run'):
    text = read(header, 'header')
    parameters = [line for line in text.split('\n') if line.lower().startswith('.param')]
    include = os.path.basename(netlist) if os.path.dirname(os.path.abspath(netlist)) == os.path.abspath(folder) \
        else os.path.abspath(netlist)
    lines = [f'* {title}', text.rstrip('\n'), f'.include {include}', *body(deck), *parameters, '.end']
    with open(os.path.join(folder, f'{name}.sp'), 'w') as handle:
        handle.write('\n'.join(lines) + '\n')


def simulate(folder, name='run'):
    with open(os.path.join(folder, f'{name}.log'), 'w') as log:
        try:
            status = subprocess.run(['ngspice', '-b', f'{name}.sp'], cwd=folder, stdout=log,
                                    stderr=subprocess.STDOUT).returncode
        except OSError as error:
            raise Failure(f'ngspice did not start: {error.strerror}')
    text = read(os.path.join(folder, f'{name}.log'), 'log')
    found = ERROR.search(text)
    if status or found:
        raise Failure(f'ngspice failed in {folder}: ' + (found[0].strip() if found else f'exit status {status}'))


def names(changed, unchanged):
    return {half: {'x': (f'v({changed}.x{half})', f'v({unchanged}.x{half})'),
                   'fb': (f'v({changed}.fb{half})', f'v({unchanged}.fb{half})')} for half in HALVES}


def parameter(folder, name):
    text = read(os.path.join(folder, 'run.sp'), 'deck')
    found = re.findall(rf'(?im)^\.param\b.*?\b{name}\s*=\s*({NUMBER})(?=\s|$)', text)
    if not found:
        raise Failure(f'{folder}/run.sp sets no {name}')
    return float(found[-1])


# each half meets the other's operating point after the other run: FB low
# and X stepping up for FBP after 0s and FBN after 1s, FB high for the rest
LEVELS = (('low', ('p', '0s'), ('n', '1s')), ('high', ('p', '1s'), ('n', '0s')))


def corner_run(folder, capacitors, out):
    references = [parameter(folder, 'vrefp'), parameter(folder, 'vrefn')]
    vcm = parameter(folder, 'vcm')
    nodes = names('xdac', 'xref')
    results = {}
    steps = []
    for index, run in enumerate(RUNS):
        wave = Wave(read_raw(os.path.join(folder, f'share_{index}.raw'))[0], f'share_{index}.raw')
        for half in HALVES:
            results[(half, run)] = share(Pair(wave, wave, nodes[half]))

        # row 5 at the edge that shares the changed bit, and the same edge of
        # the copy that keeps its run
        rising = wave.edges('v(phi2)', True)
        edge, ts = rising[1], rising[1] - rising[0]
        stop = min([time for time in wave.edges('v(phi2)', False) + wave.edges('v(d)') if time > edge]) - EDGE_CLEAR
        for copy, bit in (('xdac', 1 - index), ('xref', index)):
            for half in HALVES:
                steps.append((f'a {bit} after a run of {run}', half, settling(wave, copy, half, edge, stop, vcm, ts)))

        # X at its reference as S1 opens, before S1's own charge lands on it
        opening = max(time for time in wave.edges('v(phi1)', False) if time < edge) - X_BEFORE
        errors = [(min(abs(wave.at(f'v({copy}.x{half})', opening) - level) for level in references), copy, half)
                  for copy in ('xdac', 'xref') for half in HALVES]
        worst, copy, half = max(errors)
        out.append(f'x_settle_mv = {worst * 1e3:.6g}')
        out.append(f'after a run of {run}: X of {copy} {half} furthest from its reference as S1 opens')

    hands = {half: beta_by_hand(capacitors, half) for half in HALVES}
    for half in HALVES:
        hand, cx, cfb, _ = hands[half]
        for run in RUNS:
            found = results[(half, run)]
            found |= {'hand': hand, 'cx': cx, 'cfb': cfb, 'take': (1 - found['retained']) * cfb}
    for (half, run), found in results.items():
        out.append(f'beta = {found["beta"]:.8g}')
        out.append(f'beta_hand_error_pct = {100 * (found["beta"] / found["hand"] - 1):.6g}')
        out.append(f's2_take_ff = {found["take"] * 1e15:.6g}')
        out.append(f'half {half} after a run of {run}: beta {found["beta"]:.6f} against {found["hand"]:.6f} by hand '
                   f'({found["cx"] * 1e15:.1f} fF on X, {found["cfb"] * 1e15:.1f} fF on FB), '
                   f'X step {found["step"]:.5f} V, FB {found["level"]:.4f} V and {found["before"] * 1e6:.3g} uV apart before the edge, '
                   f'decay {found["decay2"] * 1e6:.5g} us in phase 2 and {found["decay1"] * 1e6:.5g} us in phase 1; '
                   f'the next edge keeps {found["rising"]:.5f} of the FB difference, its end gives back '
                   f'{100 * (found["falling"] - 1):.4g} %, so FB keeps {found["retained"]:.5f} of 1 - beta a period; '
                   f'tau {found["tau"] * 1e6:.5g} us; fit within {found["residual"] * 1e6:.3g} ppm')
    for name, key in (('settle_err_pct', 'error'), ('unfinished_pct', 'unfinished')):
        step, half, found = max(steps, key=lambda item: item[2][key])
        out.append(f'{name} = {100 * found[key]:.6g}')
        out.append(f'worst {key}: {step}, half {half}')
    for step, half, found in steps:
        out.append(f'{step}, half {half}: step {found["step"] * 1e3:+.4f} mV from FB {found["before"]:.4f} V, '
                   f'{100 * found["error"]:.4f} % from its settled value and {100 * found["unfinished"]:.4f} % of X - FB '
                   f'left at 0.1 Ts, sharing decay {found["share_decay"] * 1e9:.4g} ns, phase 2 decay '
                   f'{found["decay2"] * 1e6:.5g} us fitted within {found["residual"] * 1e6:.3g} ppm')
    for step, half, found in steps:
        if step == 'a 1 after a run of 1s' and half == 'p' or step == 'a 0 after a run of 0s' and half == 'n':
            out.append(f'tau_share_ns = {found["share_decay"] * 1e9:.6g}')
    spreads = [hands[half][3] for half in HALVES]
    out.append(f'beta_mismatch_hand_pct = {300 * math.hypot(*spreads):.6g}')
    out.append(f'3 sigma of beta of FBP against FBN from the mismatch of the MIM units by the kit\'s model, '
               f'{100 * spreads[0]:.4f} % and {100 * spreads[1]:.4f} % sigma in each half')
    for half in HALVES:
        _, cx, cfb, _ = hands[half]
        out.append(f'c_series_ff = {cx * cfb / (cx + cfb) * 1e15:.6g}')
    for level, positive, negative in LEVELS:
        value = mismatch_pct(results[positive]['beta'], results[negative]['beta'])
        out.append(f'beta_mismatch_pct = {value:.6g}')
        out.append(f'FB {level}: beta of FBP after a run of {positive[1]} against FBN after a run of {negative[1]} '
                   f'{value:+.4f} %')


# the copies of the reference current deck: the half that draws, its
# reference and its pattern. The halves are mirror images, so the positive
# half is measured from VREFP alone and the negative half from VREFN alone
IREF = (('xpp', 'p', 'vrefp', '1110'), ('xnn', 'n', 'vrefn', '100'))
QUIET = 0.25


def mean(wave, name, start, stop):
    times = wave.time
    if not times[0] <= start < stop <= times[-1]:
        raise Failure(f'{wave.path} runs from {times[0] * 1e9:.4g} to {times[-1] * 1e9:.4g} ns, '
                      f'not over {start * 1e9:.4g} to {stop * 1e9:.4g} ns')
    charge = 0.0
    for k in range(1, len(times)):
        left, right = max(times[k - 1], start), min(times[k], stop)
        if right > left:
            charge += (wave.at(name, left) + wave.at(name, right)) / 2 * (right - left)
    return charge / (stop - start)


# the mean over one whole pattern, from the quiet middle of a phase 2 to the
# same point a pattern later, after period 0 has charged X from the
# operating point; by hand, Cs times the steps of X towards the reference
def iref_run(folder, capacitors, out):
    wave = Wave(read_raw(os.path.join(folder, 'share_iref.raw'))[0], 'share_iref.raw')
    references = {'vrefp': parameter(folder, 'vrefp'), 'vrefn': parameter(folder, 'vrefn')}
    rising, falling = wave.edges('v(phi1)', True), wave.edges('v(phi1)', False)
    if len(rising) < 5 or len(falling) < 5:
        raise Failure(f'{wave.path} holds {len(rising)} rising PHI1 edges, and 5 are needed')
    ts = rising[1] - rising[0]
    for copy, half, reference, pattern in IREF:
        length = len(pattern)
        start = rising[0] - QUIET * ts
        current = mean(wave, f'i({reference}_{copy[1:]})', start, start + length * ts)
        drawn = -current if reference == 'vrefp' else current
        if drawn <= 0:
            raise Failure(f'{reference.upper()} of {copy} takes {abs(current) * 1e6:.4g} uA back from half {half} '
                          'over its pattern')
        x, fb = f'v({copy}.x{half})', f'v({copy}.fb{half})'
        steps = []
        for period in range(length):
            closing = rising[period]
            opening = min(time for time in falling if time > closing)
            before, after = wave.at(x, closing - X_BEFORE), wave.at(x, opening - X_BEFORE)
            nearest = min(references, key=lambda name: abs(after - references[name]))
            steps.append(abs(after - before) if nearest == reference else 0.0)
        hand = beta_by_hand(capacitors, half)[1] * sum(steps) / (length * ts)
        drift = wave.at(fb, start + length * ts) - wave.at(fb, start)
        out.append(f'iref_ua = {drawn * 1e6:.6g}')
        if copy == 'xpp':
            out.append(f'iref_hand_error_pct = {100 * (drawn / hand - 1):.6g}')
        out.append(f'half {half} from {reference.upper()} on the bits {pattern} repeated: {drawn * 1e6:.4f} uA against '
                   f'{hand * 1e6:.4f} uA from Cs and the steps of X ({", ".join(f"{step * 1e3:.1f}" for step in steps)} mV), '
                   f'FB {drift * 1e3:+.2f} mV from its start a pattern later')


# one copy in four runs: two copies in one deck draw their mismatch apart
# (tests/mc.test, mim-mismatch-copies), while a run keeps it across reset
def mismatch_run(folder, seed, out):
    waves = {}
    for base in (0, 1):
        for flip in (0, 1):
            name = f'share_mc_{base}{flip}.raw'
            waves[(base, flip)] = Wave(read_raw(os.path.join(folder, name))[0], name)
    nodes = names('xdac', 'xdac')
    found = {half: share(Pair(waves[(base, 1)], waves[(base, 0)], nodes[half]), whole=False)
             for half, base in (('p', 0), ('n', 1))}
    for half, run in (('p', '0s'), ('n', '1s')):
        out.append(f'beta = {found[half]["beta"]:.8g}')
        out.append(f'half {half} after a run of {run}: beta {found[half]["beta"]:.6f}, X step {found[half]["step"]:.5f} V, '
                   f'FB {found[half]["level"]:.4f} V, decay {found[half]["decay2"] * 1e6:.5g} us in phase 2')
    value = mismatch_pct(found['p']['beta'], found['n']['beta'])
    out.append(f'beta_mismatch_pct = {value:.6g}')
    out.append(f'sample {seed}: beta of FBP after a run of 0s against FBN after a run of 1s {value:+.4f} %')


def main():
    parser = argparse.ArgumentParser(
        description='charge-sharing ratio of each half of the DAC; a run with a seed is one mismatch sample')
    parser.add_argument('deck', help='deck of two copies, from bench/share.sch')
    parser.add_argument('mismatch', help='deck of one copy in four runs, from bench/share_mc.sch')
    parser.add_argument('iref', help='deck of two copies on their worst data patterns, from bench/share_iref.sch')
    parser.add_argument('--dir', default=os.environ.get('SIGNOFF_DIR'))
    parser.add_argument('--header', default=os.environ.get('SIGNOFF_HEADER'))
    parser.add_argument('--netlist', default=os.environ.get('SIGNOFF_NETLIST'))
    parser.add_argument('--seed', default=os.environ.get('SIGNOFF_SEED', ''))
    parser.add_argument('--analyse', action='store_true', help='read the waveforms of a finished run in --dir')
    arguments = parser.parse_args()
    out = []
    try:
        for option in ('dir', 'header', 'netlist'):
            if not getattr(arguments, option):
                raise Failure(f'no --{option}, and no SIGNOFF_{option.upper()} from signoff')
        if not os.path.isdir(arguments.dir):
            raise Failure(f'no folder {arguments.dir}')
        seed = arguments.seed.strip()
        if seed and not seed.isdigit():
            raise Failure(f'the seed "{seed}" is not a whole number')
        if seed:
            print(f'mismatch sample {seed}: one copy, four runs in one process, the bit of period 1 kept and flipped '
                  'after a run of 0s and of 1s')
            if not arguments.analyse:
                compose(arguments.mismatch, arguments.header, arguments.netlist, arguments.dir,
                        f'share bench, mismatch sample {seed}')
                simulate(arguments.dir)
            mismatch_run(arguments.dir, seed, out)
        else:
            print('corner run: two copies that differ in the bit of period 1, after a run of 0s and of 1s')
            capacitors = capacitance(arguments.netlist, 'lpscdac', *mim_model(arguments.header))
            if not arguments.analyse:
                compose(arguments.deck, arguments.header, arguments.netlist, arguments.dir, 'share bench, corner run')
                simulate(arguments.dir)
                compose(arguments.iref, arguments.header, arguments.netlist, arguments.dir,
                        'share bench, reference current', 'iref')
                simulate(arguments.dir, 'iref')
            corner_run(arguments.dir, capacitors, out)
            iref_run(arguments.dir, capacitors, out)
    except Failure as failure:
        print(f'share: {failure}', file=sys.stderr)
        return 1

    # figures only once every part has been read
    print('\n'.join(out))
    return 0


if __name__ == '__main__':
    sys.exit(main())
