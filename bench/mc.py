import argparse
import math
import os
import re
import shutil
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
from oxide import NUMBER, Failure, read  # noqa: E402
from png import Canvas  # noqa: E402
from sim import run, whole  # noqa: E402
from steps import load  # noqa: E402

BENCH = 'share'
CORNER = 'tt'
FOLDER = re.compile(rf'^{CORNER}_sample_(\d+)$')
FIGURE = re.compile(r'^(\w+) = (.*)$')
COLUMNS = ('seed', 'beta_p', 'beta_n', 'beta_mismatch_pct')
# label, title in the histogram, and how it is found from a sample
QUANTITIES = (
    ('beta p', 'BETA P', lambda sample: sample['beta_p']),
    ('beta n', 'BETA N', lambda sample: sample['beta_n']),
    ('beta p - beta n', None, lambda sample: sample['beta_p'] - sample['beta_n']),
    ('mismatch (%)', 'MISMATCH %', lambda sample: sample['beta_mismatch_pct']),
)
BINS = 20


# one sample's figures, from the output of bench/share.py in its folder
def sample(folder):
    log = os.path.join(folder, 'command.log')
    text = read(log, 'sample output')
    if not text.endswith('\n'):
        raise Failure(f'{log} ends within a line, so it was cut short')
    header = os.path.join(folder, 'header.spice')
    seeds = re.findall(r'(?im)^\.option\s+seed\s*=\s*(\d+)\s*$', read(header, 'sample header'))
    if len(seeds) != 1:
        raise Failure(f'{header} sets {len(seeds)} seeds, and one is expected')
    seed = int(seeds[0])

    figures = {}
    for number, line in enumerate(text.split('\n')[:-1], 1):
        if line.startswith(f'{BENCH}:'):
            raise Failure(f'{log} line {number}: {line}')
        match = FIGURE.match(line)
        if not match:
            continue
        if not re.fullmatch(NUMBER.pattern, match[2]):
            raise Failure(f'{log} line {number}: "{line}" is not a number')
        figures.setdefault(match[1], []).append(float(match[2]))
    announced = re.findall(r'(?m)^mismatch sample (\d+):', text)
    if announced != [str(seed)]:
        raise Failure(f'{log} is not the output of the sample of seed {seed}')
    for name, count in (('beta', 2), ('beta_mismatch_pct', 1)):
        found = len(figures.get(name, []))
        if found != count:
            raise Failure(f'{log} holds {found} lines "{name} = number", and {count} are expected')

    # the printed mismatch must follow from the printed betas, which the
    # positive half prints first
    positive, negative = figures['beta']
    mismatch = figures['beta_mismatch_pct'][0]
    if min(positive, negative) <= 0:
        raise Failure(f'{log}: beta {positive:g} and {negative:g} cannot both be a charge-sharing ratio')
    expected = 100 * (positive - negative) / ((positive + negative) / 2)
    if abs(mismatch - expected) > 1e-5 + 1e-4 * abs(expected):
        raise Failure(f'{log}: beta_mismatch_pct {mismatch:g} does not follow from beta {positive:g} '
                      f'and {negative:g}, which give {expected:g}')
    return {'seed': seed, 'beta_p': positive, 'beta_n': negative, 'beta_mismatch_pct': mismatch}


# every sample from 1 to count in signoff's folder of the share bench, and no other
def samples(runs, count):
    folder = os.path.join(runs, 'spec', BENCH)
    if not os.path.isdir(folder):
        raise Failure(f'no folder {folder}, so signoff ran no {BENCH} bench there')
    found = {}
    for name in os.listdir(folder):
        match = FOLDER.match(name)
        if match:
            found[int(match[1])] = os.path.join(folder, name)
    missing = [index for index in range(1, count + 1) if index not in found]
    if missing:
        shown = ', '.join(map(str, missing[:10])) + (' and more' if len(missing) > 10 else '')
        raise Failure(f'{len(missing)} of {count} samples have no folder in {folder}: {shown}')
    if len(found) != count:
        raise Failure(f'{folder} holds {len(found)} sample folders, and {count} are expected')
    results = [sample(found[index]) for index in range(1, count + 1)]
    seeds = [result['seed'] for result in results]
    if len(set(seeds)) != count:
        raise Failure(f'the samples in {folder} share seeds')
    return results


# mean and sample standard deviation, as signoff's 3sigma row takes them
def statistics(values):
    if len(values) < 2:
        raise Failure('a standard deviation needs two samples or more')
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return mean, sigma


# the end of mean - 3 sigma and mean + 3 sigma further from zero
def worst(mean, sigma):
    low, high = mean - 3 * sigma, mean + 3 * sigma
    return high if abs(high) >= abs(low) else low


def csv_text(results):
    lines = [','.join(COLUMNS)]
    for result in results:
        lines.append(f'{result["seed"]},{result["beta_p"]!r},{result["beta_n"]!r},{result["beta_mismatch_pct"]!r}')
    return '\n'.join(lines) + '\n'


def histograms(results):
    panels = [(title, [find(result) for result in results]) for _, title, find in QUANTITIES if title]
    width, height = 720, 200
    canvas = Canvas(width, height * len(panels))
    for index, (title, values) in enumerate(panels):
        mean, sigma = statistics(values)
        top = index * height
        left, right, upper, lower = 60, width - 20, top + 34, top + height - 30
        low, high = min(min(values), mean - 3 * sigma), max(max(values), mean + 3 * sigma)
        if high <= low:
            low, high = low - 1e-12 - abs(low) * 1e-9, high + 1e-12 + abs(high) * 1e-9
        counts = [0] * BINS
        for value in values:
            counts[min(BINS - 1, int((value - low) / (high - low) * BINS))] += 1
        tallest = max(counts)

        canvas.text(10, top + 8, f'{title}  N={len(values)}  MEAN={mean:.6g}  SIGMA={sigma:.3g}')
        for bin, count in enumerate(counts):
            x0 = left + (right - left) * bin // BINS
            x1 = left + (right - left) * (bin + 1) // BINS - 1
            canvas.box(x0, lower - (lower - upper) * count // tallest, x1, lower, (70, 110, 170))
        for value, colour in ((mean, (200, 30, 30)), (mean - 3 * sigma, (230, 140, 0)),
                              (mean + 3 * sigma, (230, 140, 0))):
            x = left + round((value - low) / (high - low) * (right - left))
            canvas.box(x - 1, upper, x + 1, lower, colour)
        canvas.box(left, lower, right, lower + 1, (0, 0, 0))
        canvas.box(left - 1, upper, left, lower + 1, (0, 0, 0))
        canvas.text(10, upper, str(tallest))
        canvas.text(left, lower + 8, f'{low:.6g}')
        label = f'{high:.6g}'
        canvas.text(right - 8 * len(label), lower + 8, label)
    return canvas.encode()


# the table, the CSV and the PNG; nothing is written unless every sample was read
def report(runs, count, folder):
    results = samples(runs, count)
    found = {label: statistics([find(result) for result in results]) for label, _, find in QUANTITIES}
    outputs = {os.path.join(folder, 'samples.csv'): csv_text(results).encode(),
               os.path.join(folder, 'beta.png'): histograms(results)}

    created = not os.path.isdir(folder)
    os.makedirs(folder, exist_ok=True)
    try:
        for path, data in outputs.items():
            with open(path + '.tmp', 'wb') as handle:
                handle.write(data)
        for path in outputs:
            os.replace(path + '.tmp', path)
    except OSError as error:
        for path in outputs:
            if os.path.exists(path + '.tmp'):
                os.remove(path + '.tmp')
        if created:
            shutil.rmtree(folder, ignore_errors=True)
        raise Failure(f'{folder}: {error.strerror or error}')

    seeds = [result['seed'] for result in results]
    print(f'{count} samples of the {BENCH} bench at {CORNER}, seeds {min(seeds)} to {max(seeds)}')
    print(f'{"":18}{"mean":>14}{"sigma":>14}{"3 sigma":>14}')
    for label, _, _ in QUANTITIES:
        mean, sigma = found[label]
        print(f'{label:18}{mean:>14.7g}{sigma:>14.4g}{3 * sigma:>14.4g}')
    mean, sigma = found['mismatch (%)']
    print(f'mismatch, mean and 3 sigma at the end further from zero: {worst(mean, sigma):.4g} %')
    print(f'samples in {os.path.join(folder, "samples.csv")}, histograms in {os.path.join(folder, "beta.png")}')


def main():
    parser = argparse.ArgumentParser(description=f'mismatch samples of the {BENCH} bench at {CORNER}: '
                                     'their CSV, histograms and statistics')
    commands = parser.add_subparsers(dest='command', required=True)
    one = commands.add_parser('run', help='run the samples through signoff sim, then read them')
    one.add_argument('count', metavar='N', help='number of samples, 2 or more')
    one.add_argument('--config', default='signoff/lpscdac.toml')
    one.add_argument('--jobs', default='2', help='ngspice runs at once (default: %(default)s)')
    one.add_argument('--folder', default='build/mc', help='signoff runs in FOLDER/signoff (default: %(default)s)')
    one.add_argument('--check', action='store_true', help='check the arguments and run nothing')
    two = commands.add_parser('read', help='read the samples of a finished signoff sim')
    two.add_argument('runs', help='the --out folder of signoff sim')
    two.add_argument('count', metavar='N', help='number of samples, 2 or more')
    two.add_argument('--folder', default='build/mc', help='folder of the CSV and the PNG (default: %(default)s)')
    arguments = parser.parse_args()
    try:
        count = whole(arguments.count, 'the number of samples', 2)
        if arguments.command == 'read':
            report(arguments.runs, count, arguments.folder)
            return 0

        jobs = whole(arguments.jobs, 'the number of jobs')
        config = load(arguments.config)
        if not any(bench.get('name') == BENCH for bench in config.get('bench', [])):
            raise Failure(f'{arguments.config} has no bench {BENCH}')
        if not any(corner.get('name') == CORNER for corner in config.get('corner', [])):
            raise Failure(f'{arguments.config} has no corner {CORNER}')
        if arguments.check:
            return 0
        signoff = shutil.which('signoff')
        if not signoff:
            raise Failure('signoff is not on PATH')

        # signoff empties its folder first, so the results of the last run go too
        for name in ('samples.csv', 'beta.png'):
            path = os.path.join(arguments.folder, name)
            if os.path.exists(path):
                os.remove(path)
        runs = os.path.join(arguments.folder, 'signoff')
        command = [signoff, 'sim', arguments.config, BENCH, '--corner', CORNER, '--samples', str(count),
                   '-j', str(jobs), '--out', runs]
        print('signoff', *command[1:], flush=True)
        code, lines, wall, cpu = run(command, os.path.join(runs, 'signoff.log'))
        if code not in (0, 1):
            raise Failure(f'signoff sim exited with {code}: {lines[-1] if lines else "no output"}')
        print()
        report(runs, count, arguments.folder)
        print(f'signoff sim took {wall:.0f} s wall and {cpu:.0f} CPU seconds')
    except Failure as failure:
        print(f'mc: {failure}', file=sys.stderr)
        return 1
    return 0


if __name__ == '__main__':
    sys.exit(main())
