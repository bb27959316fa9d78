import argparse
import csv
import io
import os
import re
import shutil
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
from oxide import NUMBER, Failure, read  # noqa: E402
from sim import run, whole  # noqa: E402
from steps import SUMMARY, load  # noqa: E402

SPEC = 'signoff/lpscdac.toml'
EXTREMES = 'signoff/lpscdac_extremes.toml'
BENCHES = ('trim', 'trim_scaled')
STUDY_BENCH = 'trim_scaled'
WINDOW_ROW = 'tau_trimmed'
HALVES = ('p', 'n')
HALF_FIGURES = ('tau_us', 'range_margin_pct', 'pole_us', 'tau_code0_us', 'tau_code{last}_us', 'beta', 'r_kohm',
                'tau_hand_error_pct')
FIGURE = re.compile(r'^(\w+) = (.*)$')
CODE = re.compile(rf'^code (\d+): tau ({NUMBER.pattern}) us on FBP, ({NUMBER.pattern}) us on FBN$')
CHOSEN = re.compile(rf'^code (\d+) chosen for ({NUMBER.pattern}) us after (\d+) runs$')
LAST = re.compile(r'^tau_code([1-9]\d*)_us$')
# the descriptive lines carry 5 decimals of a microsecond, the figures 7 digits
PRINTED_US = 6e-6
PRINTED_PCT = 2e-3
ROW = re.compile(r'^row (\S+), ([^:]+):')


def corner_names(config):
    return [corner['name'] for corner in config.get('corner', [])]


# the corners that signoff sim runs a bench at without --corner: those of the
# rows on its figures, or every corner where no row names the bench
def bench_corners(config, path, bench):
    if not any(entry.get('name') == bench for entry in config.get('bench', [])):
        raise Failure(f'{path} has no bench {bench}')
    every = corner_names(config)
    rows = [row for row in config.get('spec', []) if row.get('figure', '').split('.')[0] == bench
            and not row.get('samples')]
    if not rows:
        return every
    wanted = {name for row in rows for name in (row.get('corners') or every)}
    return [name for name in every if name in wanted]


def window(config, path):
    rows = [row for row in config.get('spec', []) if row.get('name') == WINDOW_ROW]
    if len(rows) != 1 or not all(isinstance(rows[0].get(key), (int, float)) for key in ('min', 'max')):
        raise Failure(f'{path} has no row {WINDOW_ROW} with a min and a max')
    return float(rows[0]['min']), float(rows[0]['max'])


# the typical corner, as the reference of the study, and the corners with
# the kit's resistor and capacitor extremes
def study_corners(config, path):
    plain = [corner['name'] for corner in config.get('corner', [])
             if corner.get('process') == 'tt' and corner.get('res', 'typ') == 'typ']
    extremes = [corner['name'] for corner in config.get('corner', []) if corner.get('res', 'typ') != 'typ']
    if len(plain) != 1 or not extremes:
        raise Failure(f'{path} needs one typical corner and at least one with res and cap low or high, '
                      f'and has {len(plain)} and {len(extremes)}')
    return plain[0], extremes


def configs(spec_path, extremes_path):
    spec, extremes = load(spec_path), load(extremes_path)
    low, high = window(spec, spec_path)
    reference, corners = study_corners(extremes, extremes_path)
    inside = [name for name in corners if name in corner_names(spec)]
    if inside:
        raise Failure(f'the corners {", ".join(inside)} of {extremes_path} are in {spec_path} too')
    runs = [{'config': spec_path, 'out': 'signoff', 'bench': bench, 'kind': kind,
             'corners': bench_corners(spec, spec_path, bench)} for bench, kind in zip(BENCHES, ('trim', 'scaled'))]
    runs.append({'config': extremes_path, 'out': 'extremes', 'bench': STUDY_BENCH, 'kind': 'extreme',
                 'corners': bench_corners(extremes, extremes_path, STUDY_BENCH)})
    for entry in runs:
        if not entry['corners']:
            raise Failure(f'{entry["config"]} runs {entry["bench"]} at no corner')
    if not {reference, *corners} <= set(runs[-1]['corners']):
        raise Failure(f'{extremes_path} does not run {STUDY_BENCH} at {reference} and every extreme')
    return {'window': (low, high), 'reference': reference, 'runs': runs}


def number(text, log, index, line):
    if not re.fullmatch(NUMBER.pattern, text):
        raise Failure(f'{log} line {index}: "{line}" is not a number')
    return float(text)


# the figures of one calibration, from the output of calib/trim.tcl
def calibration(log, bench):
    text = read(log, 'calibration output')
    if not text.endswith('\n'):
        raise Failure(f'{log} ends within a line, so it was cut short')
    figures, codes, chosen = {}, {}, []
    for index, line in enumerate(text.split('\n')[:-1], 1):
        if line.startswith('trim:') or line.startswith(f'{bench}:'):
            raise Failure(f'{log} line {index}: {line}')
        match = CODE.match(line)
        if match:
            code = int(match[1])
            if code in codes:
                raise Failure(f'{log} line {index}: code {code} is reported twice')
            codes[code] = {'p': number(match[2], log, index, line), 'n': number(match[3], log, index, line)}
            continue
        match = CHOSEN.match(line)
        if match:
            chosen.append((int(match[1]), number(match[2], log, index, line), int(match[3])))
            continue
        match = FIGURE.match(line)
        if match:
            figures.setdefault(match[1], []).append(number(match[2], log, index, line))

    lasts = {int(match[1]) for match in map(LAST.match, figures) if match}
    if len(lasts) != 1:
        raise Failure(f'{log} holds {len(lasts)} figures tau_codeN_us beside tau_code0_us, and 1 is expected')
    last = lasts.pop()
    names = [name.format(last=last) for name in HALF_FIGURES]
    for name, count in [(name, len(HALVES)) for name in names] + [('code', 1), ('runs', 1)]:
        found = len(figures.get(name, []))
        if found != count:
            raise Failure(f'{log} holds {found} lines "{name} = number", and {count} are expected')
    if len(chosen) != 1:
        raise Failure(f'{log} holds {len(chosen)} lines "code N chosen for T us after K runs", and 1 is expected')

    # the figures must agree with the codes that the calibration reports run
    code, target, count = chosen[0]
    result = {'code': code, 'runs': count, 'target': target, 'last': last, 'codes': codes}
    if figures['code'][0] != code or figures['runs'][0] != count or count != len(codes):
        raise Failure(f'{log}: code {figures["code"][0]:g} after {figures["runs"][0]:g} runs does not follow from '
                      f'code {code} chosen after {count} runs, with {len(codes)} codes reported')
    for needed in (0, last, code):
        if needed not in codes:
            raise Failure(f'{log} reports no run of code {needed}')
    for place, half in enumerate(HALVES):
        found = {name: figures[name][place] for name in names}
        pairs = (('tau_code0_us', 0), (f'tau_code{last}_us', last), ('tau_us', code))
        for name, run in pairs:
            if abs(found[name] - codes[run][half]) > PRINTED_US:
                raise Failure(f'{log}: {name} {found[name]:g} of half {half} is not the tau {codes[run][half]:g} '
                              f'reported at code {run}')
        first, final = found['tau_code0_us'], found[f'tau_code{last}_us']
        if first <= final:
            raise Failure(f'{log}: tau of half {half} does not fall from code 0 ({first:g} us) '
                          f'to code {last} ({final:g} us)')
        margin = 100 * min(max(first, final) / target - 1, 1 - min(first, final) / target)
        if abs(found['range_margin_pct'] - margin) > PRINTED_PCT:
            raise Failure(f'{log}: range_margin_pct {found["range_margin_pct"]:g} of half {half} does not follow '
                          f'from tau {first:g} and {final:g} us at codes 0 and {last}, which give {margin:.6g}')
        result[half] = {'tau0': first, 'taulast': final, 'tau': found['tau_us'], 'pole': found['pole_us'],
                        'margin': found['range_margin_pct']}
    return result


# every calibration of the three benches, each at every corner it runs at
def calibrations(plan, folder):
    found = []
    for entry in plan['runs']:
        bench = entry['bench']
        spec = os.path.join(folder, entry['out'], 'spec', bench)
        missing = [corner for corner in entry['corners'] if not os.path.isdir(os.path.join(spec, corner))]
        if missing:
            raise Failure(f'{bench} did not run at {", ".join(missing)}: no folder in {spec}')
        for corner in entry['corners']:
            result = calibration(os.path.join(spec, corner, 'command.log'), bench)
            reference = entry['kind'] == 'extreme' and corner == plan['reference']
            result['kind'] = 'reference' if reference else entry['kind']
            result['corner'] = corner
            found.append(result)
    targets = {result['target'] for result in found}
    lasts = {result['last'] for result in found}
    if max(targets) - min(targets) > PRINTED_US or len(lasts) != 1:
        raise Failure(f'the calibrations aim at {len(targets)} targets over {len(lasts)} spans of codes, '
                      f'and one of each is expected')
    return found


# the fewest bits whose codes span this many steps
def bits(steps):
    count = 1
    while 2 ** count - 1 < steps:
        count += 1
    return count


# tau at the extremes against tt, and the strings that would reach the
# target at both, with tau linear in the code as the calibration takes it
def study(found, window):
    target = found[0]['target']
    last = found[0]['last']
    low, high = window
    allowed = min(target - low, high - target)
    reference = next(result for result in found if result['kind'] == 'reference')
    corners = []
    for result in (result for result in found if result['kind'] == 'extreme'):
        halves = {}
        for half in HALVES:
            own, typical = result[half], reference[half]
            step = (own['tau0'] - own['taulast']) / last
            halves[half] = {'factor0': own['tau0'] / typical['tau0'], 'factorlast': own['taulast'] / typical['taulast'],
                            'margin': own['margin'], 'step': step, 'code': (own['tau0'] - target) / step}
        corners.append({'corner': result['corner'], 'halves': halves,
                        'margin': min(halves[half]['margin'] for half in HALVES)})
    every = [half for corner in corners for half in corner['halves'].values()]
    factors = [half[key] for half in every for key in ('factor0', 'factorlast')]
    lowest = min(half['code'] for half in every)
    highest = max(half['code'] for half in every)
    steps = highest - lowest
    largest = max(half['step'] for half in every)
    return {'target': target, 'last': last, 'allowed': allowed, 'corners': corners,
            'factors': (min(factors), max(factors)), 'codes': (lowest, highest), 'steps': steps,
            'bits': bits(steps), 'largest': largest, 'quantization': largest / 2,
            'spacing': steps / last, 'widest': 2 * allowed / largest}


def csv_text(found, last):
    handle = io.StringIO()
    writer = csv.writer(handle, lineterminator='\n')
    writer.writerow(['kind', 'corner', 'tau_code0_p_us', 'tau_code0_n_us', f'tau_code{last}_p_us', f'tau_code{last}_n_us',
                     'code', 'tau_p_us', 'tau_n_us', 'pole_p_us', 'pole_n_us', 'runs'])
    for result in found:
        p, n = result['p'], result['n']
        writer.writerow([result['kind'], result['corner'], repr(p['tau0']), repr(n['tau0']), repr(p['taulast']),
                         repr(n['taulast']), result['code'], repr(p['tau']), repr(n['tau']), repr(p['pole']),
                         repr(n['pole']), result['runs']])
    return handle.getvalue()


def table_text(found, last):
    pair = '{:>10}{:>10}'
    lines = [f'{"corner":14}{"run":11}{"tau code 0 (us)":>20}{f"tau code {last} (us)":>20}{"code":>6}'
             f'{"tau trimmed (us)":>20}{"tau_p (us)":>20}{"runs":>6}',
             ' ' * 25 + pair.format('FBP', 'FBN') * 2 + ' ' * 6 + pair.format('FBP', 'FBN') * 2]
    for result in found:
        p, n = result['p'], result['n']
        lines.append(f'{result["corner"]:14}{result["kind"]:11}{p["tau0"]:>10.5f}{n["tau0"]:>10.5f}'
                     f'{p["taulast"]:>10.5f}{n["taulast"]:>10.5f}{result["code"]:>6}{p["tau"]:>10.5f}{n["tau"]:>10.5f}'
                     f'{p["pole"]:>10.5f}{n["pole"]:>10.5f}{result["runs"]:>6}')
    return '\n'.join(lines) + '\n'


def study_text(result, reference):
    target, last, allowed = result['target'], result['last'], result['allowed']
    pair = '{:>10}{:>10}'
    lines = [f'the extremes on the scaled netlist, tau against {reference} of {EXTREMES} at the same codes',
             f'{"corner":14}{"tau/tt code 0":>20}{f"tau/tt code {last}":>20}{"row 2 margin (%)":>20}'
             f'{"step (% of target)":>20}{"code for target":>20}',
             ' ' * 14 + pair.format('FBP', 'FBN') * 5]
    for corner in result['corners']:
        p, n = corner['halves']['p'], corner['halves']['n']
        lines.append(f'{corner["corner"]:14}{p["factor0"]:>10.4f}{n["factor0"]:>10.4f}{p["factorlast"]:>10.4f}'
                     f'{n["factorlast"]:>10.4f}{p["margin"]:>10.3f}{n["margin"]:>10.3f}{100 * p["step"] / target:>10.3f}'
                     f'{100 * n["step"] / target:>10.3f}{p["code"]:>10.2f}{n["code"]:>10.2f}')
    lines.append('')
    low, high = result['factors']
    lines.append(f'tau moves by {low:.4f} to {high:.4f} against {reference}')
    for corner in result['corners']:
        reach = 'covers' if corner['margin'] >= 0 else 'does not cover'
        lines.append(f'{corner["corner"]}: the span of codes 0 to {last} {reach} the target of {target:g} us, '
                     f'row 2 margin {corner["margin"]:.3f} % in the worse half')
    lowest, highest = result['codes']
    lines.append(f'the target needs codes {lowest:.2f} to {highest:.2f} at the extremes, {result["steps"]:.2f} '
                 f'present steps')
    limit = 100 * allowed / target
    quantization = 100 * result['quantization'] / target
    count = result['bits']
    covered = f'{count} bits ({2 ** count - 1} steps) cover them with quantization up to {quantization:.3f} %'
    if result['quantization'] <= allowed:
        lines.append(f'at the present step: {covered}, inside the {limit:.3f} % that row 1 allows')
    else:
        lines.append(f'at the present step: no count of bits keeps the quantization inside the {limit:.3f} % '
                     f'that row 1 allows; {covered}')
    spacing, widest = result['spacing'], result['widest']
    if spacing <= widest:
        lines.append(f'at {last} steps: a step of {spacing:.3f} times the present one covers them with quantization '
                     f'up to {spacing * quantization:.3f} %, inside the {limit:.3f} % that row 1 allows')
    else:
        lines.append(f'at {last} steps: no step covers them inside row 1\'s window; covering needs {spacing:.3f} '
                     f'times the present step, with quantization up to {spacing * quantization:.3f} %, and the '
                     f'window allows at most {widest:.3f} times')
    return '\n'.join(lines) + '\n'


# the table, the CSV and the study; nothing is written unless every run was read
def report(plan, folder):
    found = calibrations(plan, folder)
    result = study(found, plan['window'])
    path = os.path.join(folder, 'table.csv')
    os.makedirs(folder, exist_ok=True)
    try:
        with open(path + '.tmp', 'w') as handle:
            handle.write(csv_text(found, result['last']))
        os.replace(path + '.tmp', path)
    except OSError as error:
        if os.path.exists(path + '.tmp'):
            os.remove(path + '.tmp')
        raise Failure(f'{path}: {error.strerror or error}')
    print(table_text(found, result['last']))
    print(study_text(result, plan['reference']), end='')
    print(f'table in {path}')


# a run that failed or is missing in signoff's own lines; missed rows are
# signoff's to judge, and signoff exits with 1 for them too
def judge(lines, code, runs):
    last = lines[-1] if lines else 'no output'
    if code not in (0, 1):
        raise Failure(f'signoff sim exited with {code}: {last}')
    problems = []
    for bench, corners in runs:
        for corner in corners:
            found = [line for line in lines if line.startswith(f'{bench} {corner}: ')]
            if not found:
                problems.append(f'{bench} did not run at {corner}')
            elif not SUMMARY.match(found[0].split(': ', 1)[1]):
                problems.append(found[0])
    verdicts = [match[2] for match in map(ROW.match, lines) if match]
    if code == 1 and not problems and all(status in ('met', 'measured') for status in verdicts):
        raise Failure(f'signoff sim exited with 1: {last}')
    return problems


def main():
    parser = argparse.ArgumentParser(description='the calibration at every corner, its table, and the study of '
                                     'the kit\'s resistor and capacitor extremes')
    commands = parser.add_subparsers(dest='command', required=True)
    one = commands.add_parser('run', help='run the calibrations through signoff sim, then read them')
    one.add_argument('--jobs', default='2', help='ngspice runs at once (default: %(default)s)')
    one.add_argument('--check', action='store_true', help='check the arguments and run nothing')
    two = commands.add_parser('read', help='read the calibrations of a finished make trim')
    for command in (one, two):
        command.add_argument('--spec', default=SPEC, help='configuration of the specification (default: %(default)s)')
        command.add_argument('--extremes', default=EXTREMES, help='configuration of the study (default: %(default)s)')
        command.add_argument('--folder', default='build/trim',
                             help='signoff runs in FOLDER/signoff and FOLDER/extremes (default: %(default)s)')
    arguments = parser.parse_args()
    try:
        if arguments.command == 'run':
            jobs = whole(arguments.jobs, 'the number of jobs')
        plan = configs(arguments.spec, arguments.extremes)
        if arguments.command == 'read':
            report(plan, arguments.folder)
            return 0
        if arguments.check:
            return 0
        signoff = shutil.which('signoff')
        if not signoff:
            raise Failure('signoff is not on PATH')

        # signoff empties its folders first, so the table of the last run goes too
        table = os.path.join(arguments.folder, 'table.csv')
        if os.path.exists(table):
            os.remove(table)
        wall = cpu = 0
        problems = []
        for out in dict.fromkeys(entry['out'] for entry in plan['runs']):
            entries = [entry for entry in plan['runs'] if entry['out'] == out]
            runs = os.path.join(arguments.folder, out)
            command = [signoff, 'sim', entries[0]['config'], *(entry['bench'] for entry in entries),
                       '--samples', '0', '-j', str(jobs), '--out', runs]
            print('signoff', *command[1:], flush=True)
            code, lines, seconds, used = run(command, os.path.join(runs, 'signoff.log'))
            wall += seconds
            cpu += used
            problems += judge(lines, code, [(entry['bench'], entry['corners']) for entry in entries])
            print()
        if problems:
            raise Failure(f'{len(problems)} failed: ' + '; '.join(problems))
        report(plan, arguments.folder)
        print(f'signoff sim took {wall:.0f} s wall and {cpu:.0f} CPU seconds')
    except Failure as failure:
        print(f'trim: {failure}', file=sys.stderr)
        return 1
    return 0


if __name__ == '__main__':
    sys.exit(main())
