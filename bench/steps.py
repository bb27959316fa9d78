import argparse
import fnmatch
import json
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
from oxide import NUMBER as NUMBER_REGEX, Failure, logical, read  # noqa: E402

REFERENCE = '0.05n'
SHARE = 1e-3
# rows 4 and 5 of the specification, the unfinished share that backs row 5
# and the margins of the trim span, in percentage points, and the leads of
# S2's clamp, in ns; the margins and the
# leads have a lone limit of 0, which gives no window, and 1 ps is 0.5 % of
# the clock edges whose order the leads measure
FIXED = {'beta_mismatch': 0.01, 'beta_offset': 0.01, 'settling': 0.01, 'share_unfinished': 0.01, 'trim_range': 0.01,
         'trim_range_scaled': 0.01,
         'span_cold_margin': 0.01, 'span_hot_margin': 0.01,
         's2_clamp_off_lead': 0.001, 's2_clamp_on_lead': 0.001}

STEP = re.compile(r'^(\d+\.?\d*|\.\d+)(?:[eE]([-+]?\d+))?([fpnu]?)s?$', re.IGNORECASE)
NANOSECONDS = {'f': 1e-6, 'p': 1e-3, 'n': 1.0, 'u': 1e3, '': 1e9}
NUMBER = NUMBER_REGEX.pattern
# the lines "name = number" that signoff takes for figures, and its failed measures
VALUE = re.compile(r'\s*(?:(?:const|[a-z]+\d+)\.)?([A-Za-z_]\w*)\s*=\s*(\S*)(.*)')
FAILED = re.compile(r'\s*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!)', re.IGNORECASE)
SUMMARY = re.compile(r'^\w+=\S+(?:, \w+=\S+)*(?: and \d+ more)?$')
ERROR = re.compile(r'^\s*(?:error\b|fatal\b)|simulation interrupted|timestep too small', re.IGNORECASE | re.MULTILINE)
WORD = re.compile(r"\{[^}]*\}|'[^']*'|\S+")


def write(path, text):
    with open(path, 'w') as handle:
        handle.write(text)


# steps

def nanoseconds(text):
    match = STEP.match(text.strip())
    if not match:
        raise Failure(f'"{text}" is not a time step such as 0.2n')
    value = float(match[1] + (f'e{match[2]}' if match[2] else '')) * NANOSECONDS[match[3].lower()]
    if not math.isfinite(value) or value <= 0:
        raise Failure(f'"{text}" is not a time step such as 0.2n')
    return value


def name_of(value):
    return f'{value:g}n'


def nanoseconds_text(name):
    return name.replace('n', ' ns')


def candidates(texts):
    reference = nanoseconds(REFERENCE)
    values = sorted(nanoseconds(text) for text in texts)
    if not values:
        raise Failure('no step to try')
    for value in values:
        if value <= reference:
            raise Failure(f'{name_of(value)} is not longer than the reference step {REFERENCE}')
    if len(set(map(name_of, values))) != len(values):
        raise Failure('a step is given twice')
    return [name_of(value) for value in values]


# configuration

def load(path, seen=()):
    if path in seen:
        raise Failure(f'config {path} includes itself')
    text = read(path, 'config')
    try:
        config = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise Failure(f'config {path}: {error}')
    included = config.pop('include', [])
    for part in [included] if isinstance(included, str) else included:
        for key, value in load(part, seen + (path,)).items():
            if isinstance(value, list):
                config[key] = config.get(key, []) + value
            else:
                config.setdefault(key, value)
    return config


# rows of signoff's pending list beside the config, NAME:spec:ROW
def pending_rows(path, config):
    listed = os.path.join(os.path.dirname(path), 'pending')
    if not os.path.exists(listed):
        return set()
    name = os.path.splitext(os.path.basename(path))[0]
    patterns = []
    for line in read(listed, 'pending list').split('\n'):
        key = line.split()[0] if line.split() else ''
        parts = key.split(':')
        if len(parts) == 3 and parts[1] == 'spec' and fnmatch.fnmatchcase(name, parts[0]):
            patterns.append(parts[2])
    return {row['name'] for row in config.get('spec', [])
            if any(fnmatch.fnmatchcase(row.get('name', ''), pattern) for pattern in patterns)}


def bench_entry(config, path, bench):
    for entry in config.get('bench', []):
        if entry.get('name') == bench:
            return entry
    raise Failure(f'there is no bench {bench} in {path}')


# the corners given, or else those where a row judges the bench
def corner_names(config, path, chosen, bench=None):
    names = [corner['name'] for corner in config.get('corner', [])]
    if not names:
        raise Failure(f'{path} has no [[corner]]')
    if not chosen:
        rows = [row for found in judging(config, bench).values() for row in found] if bench else []
        if not rows or any('corners' not in row for row in rows):
            return names
        return [name for name in names if any(name in row['corners'] for row in rows)]
    picked = [name.strip() for name in chosen.split(',') if name.strip()]
    unknown = [name for name in picked if name not in names]
    if unknown or not picked:
        raise Failure(f'no corner {", ".join(unknown) or chosen} in {path}; there are {", ".join(names)}')
    return picked


# the rows that judge each figure of a bench
def judging(config, bench):
    found = {}
    for row in config.get('spec', []):
        owner, dot, figure = str(row.get('figure', '')).partition('.')
        if dot and owner == bench and ('min' in row or 'max' in row):
            found.setdefault(figure.lower(), []).append(row)
    return found


# the tolerance and how it was found; a lone limit of 0 needs the figure
def tolerance(row, reference=None):
    limits = [row[key] for key in ('min', 'max') if key in row]
    if row['name'] in FIXED:
        return FIXED[row['name']], f'{FIXED[row["name"]]:g} for row {row["name"]}'
    if len(limits) == 2:
        return SHARE * abs(limits[1] - limits[0]), f'0.1 % of the window {abs(limits[1] - limits[0]):g}'
    if limits[0] != 0:
        return SHARE * abs(limits[0]), f'0.1 % of the limit {abs(limits[0]):g}'
    return None if reference is None else SHARE * abs(reference), f'0.1 % of the figure at {REFERENCE}'


def applies(row, corner):
    return 'corners' not in row or corner in row['corners']


# the deck

def check_deck(entry, bench):
    if 'command' in entry:
        paths = [word for word in entry['command'].split() if word.endswith('.spice')]
        if not paths:
            raise Failure(f'the command of bench {bench} names no deck (a word ending in .spice)')
        for path in paths:
            check_one(path, bench)
        return
    if 'deck' not in entry:
        raise Failure(f'bench {bench} has no deck')
    check_one(entry['deck'], bench)


def check_one(path, bench):
    if not os.path.isfile(path):
        raise Failure(f'deck of bench {bench}: there is no file {path}')
    lines = logical(read(path, 'deck'))
    transients = [WORD.findall(line) for line in lines if re.match(r'\.?tran\b', line, re.IGNORECASE)]
    if not transients:
        raise Failure(f'bench {bench} runs no transient, so it has no maximum step')
    if not any(re.match(r'\.param\b.*\btstep\s*=', line, re.IGNORECASE) for line in lines):
        raise Failure(f'the deck of bench {bench} sets no .param tstep')
    for words in transients:
        if len(words) < 5 or re.sub(r"[\s{}']", '', words[4]).lower() != 'tstep':
            raise Failure(f'the .tran of bench {bench} does not take its maximum step from tstep: {" ".join(words)}')


# runs

# a command bench prints its figures itself, and its run.log is ngspice's
def figures(folder, command=False):
    values = {}
    for name in ('command.log',) if command else ('run.log', 'post.log'):
        path = os.path.join(folder, name)
        if name == 'post.log' and not os.path.exists(path):
            continue
        text = read(path, 'log')
        found = {}
        for match in filter(None, map(FAILED.match, text.split('\n'))):
            found[(match[1] or match[2]).lower()] = [(math.nan, 'failed')]
        for match in filter(None, map(VALUE.match, text.split('\n'))):
            if match[3].strip() == 'bytes.':
                continue
            number = re.fullmatch(rf'({NUMBER})(,-?0\.0*e\+00)?', match[2])
            value = (float(number[1]), number[1]) if number else (math.nan, match[2])
            found.setdefault(match[1].lower(), []).append(value)
        values |= found
    return values


# ngspice and the post scripts print six significant digits or more
def resolution(value, text):
    if not math.isfinite(value) or value == 0:
        return 0.0
    digits = len(re.sub(r'^0+', '', re.sub(r'[^0-9]', '', re.split(r'[eE]', text)[0])))
    return 10 ** (math.floor(math.log10(abs(value))) - max(digits, 6) + 1)


def cpu_seconds(folder):
    path = os.path.join(folder, 'timed.txt')
    if not os.path.exists(path):
        raise Failure(f'no CPU time in {folder}: ngspice did not run through bench/timed.py')
    # a line for each ngspice process; a command bench may run several
    lines = read(path, 'CPU time').split('\n')[:-1]
    if not lines or any(len(line.split()) != 3 for line in lines):
        raise Failure(f'{path}: lines "user system status", one for each ngspice process, are expected')
    total = 0.0
    for line in lines:
        user, system, status = line.split()
        if status != '0':
            raise Failure(f'ngspice exited with {status} in {folder}')
        total += float(user) + float(system)
    return total


def run_step(folder):
    found = re.findall(r'(?im)^\.param\b.*\btstep\s*=\s*(\S+)', read(os.path.join(folder, 'run.sp'), 'deck'))
    return found[-1] if found else None


def simulate(arguments, corners, steps, folder):
    ngspice = shutil.which('ngspice')
    signoff = shutil.which('signoff')
    if not ngspice or not signoff:
        raise Failure(f'{"ngspice" if not ngspice else "signoff"} is not on PATH')

    # signoff finds ngspice on PATH, so a stand-in there times each run
    # without touching signoff itself
    tools = os.path.join(folder, 'bin')
    os.makedirs(tools, exist_ok=True)
    stand_in = os.path.join(tools, 'ngspice')
    write(stand_in, f'#!/bin/sh\nexec {sys.executable} {os.path.join(HERE, "timed.py")} {ngspice} "$@"\n')
    os.chmod(stand_in, 0o755)

    out = os.path.join(folder, 'signoff')
    command = [signoff, 'sim', arguments.config, arguments.bench, '--corner', ','.join(corners),
               '--at', 'tstep=' + ','.join([REFERENCE] + steps), '--samples', '0', '-j', str(arguments.jobs), '--out', out]
    environment = os.environ | {'PATH': tools + os.pathsep + os.environ.get('PATH', '')}
    with open(os.path.join(folder, 'signoff.log'), 'w') as log:
        process = subprocess.Popen(command, stdout=log, stderr=subprocess.STDOUT, env=environment)
        _, status, usage = os.wait4(process.pid, 0)
    code = process.returncode = os.waitstatus_to_exitcode(status)
    text = read(os.path.join(folder, 'signoff.log'), 'log')
    lines = text.rstrip('\n').split('\n')

    # signoff exits with 1 for a missed row as well as for a failed run
    if code not in (0, 1):
        raise Failure(f'signoff sim exited with {code}: {lines[-1]}')
    runs = {}
    faults = []
    for line in lines:
        match = re.match(rf'{re.escape(arguments.bench)} (.+?): (.*)$', line)
        if not match or 'tstep=' not in match[1]:
            continue
        words = match[1].split()
        step = [word for word in words if word.startswith('tstep=')][0][len('tstep='):]
        key = ' '.join(word for word in words if not word.startswith('tstep='))
        if not SUMMARY.match(match[2]):
            faults.append(f'{match[1]}: {match[2]}')
        runs[(key, step)] = os.path.join(out, 'spec', arguments.bench, re.sub(r'[^\w.+-]', '_', match[1]))
    if faults:
        raise Failure(f'{len(faults)} of {len(runs)} runs failed, the first at {faults[0]}')
    if not runs:
        raise Failure(f'signoff sim ran no {arguments.bench}: {lines[-1]}')
    missed = [line for line in lines if re.match(r'row \S+, (?!met\b|measured\b)', line)]
    if code == 1 and not missed:
        raise Failure(f'signoff sim exited with 1: {lines[-1]}')

    keys = list(dict.fromkeys(key for key, _ in runs))
    for key in keys:
        for step in [REFERENCE] + steps:
            if (key, step) not in runs:
                raise Failure(f'signoff ran no {arguments.bench} at {key} tstep={step}')
            if run_step(runs[(key, step)]) != step:
                raise Failure(f'{runs[(key, step)]}/run.sp does not set tstep={step}')
    return keys, runs, usage.ru_utime + usage.ru_stime, missed, out


def timed_runs(jobs, folders, environment):
    waiting = list(folders)
    running = {}
    seconds = {}
    while waiting or running:
        while waiting and len(running) < jobs:
            folder = waiting.pop(0)
            with open(os.path.join(folder, 'run.log'), 'w') as log:
                process = subprocess.Popen(['ngspice', '-b', 'run.sp'], cwd=folder, stdout=log,
                                           stderr=subprocess.STDOUT, env=environment)
            running[process.pid] = (folder, process)
        pid, status, usage = os.wait4(-1, 0)
        if pid not in running:
            continue
        folder, process = running.pop(pid)
        code = process.returncode = os.waitstatus_to_exitcode(status)
        text = read(os.path.join(folder, 'run.log'), 'log')
        if code != 0 or ERROR.search(text):
            found = ERROR.search(text)
            raise Failure(f'ngspice failed in {folder}: ' + (found[0] if found else f'exit status {code}'))
        seconds[folder] = usage.ru_utime + usage.ru_stime
    return seconds


# the time before the first step: the deck of the reference run with one
# step of 1 ps, and the models alone with a resistor
def setup_decks(run, folder):
    text = read(os.path.join(run, 'run.sp'), 'deck')
    ending = '.tran 1p 1p\n.control\nrun\n.endc\n.end\n'
    body = re.sub(r'(?ims)^\.control\b.*?^\.endc\b[^\n]*\n?', '', text)
    body = re.sub(r'(?im)^\.?tran\b.*\n?', '', body)
    body = re.sub(r'(?im)^\.end\s*\Z', '', body.rstrip() + '\n')
    lines = text.split('\n')

    # the netlist that signoff gave, or the copy of it that a command bench
    # wrote beside it
    start = [number for number, line in enumerate(lines)
             if re.fullmatch(r'\.include\s+[\w.-]+\.spice', line.strip(), re.IGNORECASE)
             and os.path.isfile(os.path.join(run, line.split()[1]))]
    if not start:
        raise Failure(f'{run}/run.sp has no line ".include NETLIST" of a netlist in its folder')
    netlist = lines[start[0]].split()[1]
    decks = {}
    for part, deck in (('deck', body + ending),
                       ('models', '\n'.join(lines[:start[0]]) + '\nvsetup a 0 1\nrsetup a 0 1k\n' + ending)):
        place = os.path.join(folder, part)
        os.makedirs(place, exist_ok=True)
        write(os.path.join(place, 'run.sp'), deck)
        decks[part] = place
    shutil.copy(os.path.join(run, netlist), decks['deck'])
    return decks


# judgement

def judge(config, bench, keys, runs, steps, pending=()):
    rows = judging(config, bench)
    command = 'command' in bench_entry(config, '', bench)
    results = []
    for key in keys:
        corner = key.split()[0]
        reference = figures(runs[(key, REFERENCE)], command)
        if not reference:
            raise Failure(f'{bench} at {key} tstep={REFERENCE} printed no figure')
        at_step = {step: figures(runs[(key, step)], command) for step in steps}
        for figure, values in reference.items():
            chosen = [row for row in rows.get(figure, []) if applies(row, corner)]
            for index, (value, text) in enumerate(values):
                if chosen and not math.isfinite(value):
                    raise Failure(f'{bench} at {key} tstep={REFERENCE}: {figure} is "{text}", not a number')
                limit = min(tolerance(row, value)[0] for row in chosen) if chosen else None
                entry = {'key': key, 'figure': figure, 'index': index, 'count': len(values),
                         'reference': text, 'tolerance': limit, 'rows': [row['name'] for row in chosen], 'steps': {},
                         'binding': any(not row.get('stretch') for row in chosen),
                         'coarse': limit is not None and resolution(value, text) > limit / 10}
                for step in steps:
                    printed = at_step[step].get(figure, [])
                    if len(printed) != len(values):
                        why = 'not printed' if not printed else f'printed {len(printed)} times, not {len(values)}'
                        entry['steps'][step] = {'value': None, 'change': None, 'ok': False, 'why': why}
                        continue
                    other, shown = printed[index]
                    change = other - value if math.isfinite(other) else None
                    ok = change is not None and limit is not None and abs(change) <= limit
                    entry['steps'][step] = {'value': shown, 'change': change, 'ok': ok,
                                            'why': '' if change is not None else f'"{shown}" is not a number'}
                results.append(entry)
        for figure, chosen in rows.items():
            waiting = all(row['name'] in pending or row.get('stretch') for row in chosen)
            if any(applies(row, corner) for row in chosen) and figure not in reference and not waiting:
                raise Failure(f'{bench} at {key} tstep={REFERENCE} did not print {figure}, '
                              f'which row {chosen[0]["name"]} judges')
    return results


# a stretch row gates nothing, so its figures are shown but do not set the step
def verdicts(results, steps):
    holds = {}
    for step in steps:
        holds[step] = all(entry['steps'][step]['ok'] for entry in results
                          if entry['tolerance'] is not None and entry.get('binding', True))
    chosen = REFERENCE
    for step in steps:
        if not holds[step]:
            break
        chosen = step
    return holds, chosen


def worst(results, step, binding=None):
    found = {}
    for entry in results:
        if entry['tolerance'] is None or binding is not None and entry.get('binding', True) != binding:
            continue
        result = entry['steps'][step]
        share = math.inf if result['change'] is None else (
            abs(result['change']) / entry['tolerance'] if entry['tolerance'] > 0 else (math.inf if result['change'] else 0.0))
        if entry['figure'] not in found or share > found[entry['figure']]['share']:
            found[entry['figure']] = {'share': share, 'change': result['change'], 'tolerance': entry['tolerance'],
                                      'key': entry['key'], 'why': result['why']}
    return found


# report

def moves(results, step, binding):
    failing = [(figure, found) for figure, found in worst(results, step, binding).items() if found['share'] > 1]
    return '; '.join(f'{figure} at {found["key"]} ' + (found['why'] if found['change'] is None else
                     f'changes by {found["change"]:+.3g} against {found["tolerance"]:.3g}') for figure, found in failing)


def number(value, digits=3):
    return '-' if value is None else f'{value:+.{digits}g}'


def columns(rows):
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    return ['  '.join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]


def report(summary):
    steps = summary['steps']
    lines = [f'{summary["bench"]}: maximum step {REFERENCE} (reference) and {" ".join(steps)} '
             f'at {len(summary["keys"])} corner' + 's' * (len(summary['keys']) != 1) + f'; runs in {summary["runs"]}', '']
    rows = judging(summary['config'], summary['bench'])
    if summary.get('waiting'):
        lines += [f'not judged, pending or stretch and not printed: {", ".join(summary["waiting"])}', '']
    for figure in dict.fromkeys(entry['figure'] for entry in summary['results']):
        entries = [entry for entry in summary['results'] if entry['figure'] == figure]
        if figure in rows:
            lines.append(f'{figure}: row {", ".join(row["name"] for row in rows[figure])}, tolerance '
                         + '; '.join(tolerance(row)[1] for row in rows[figure]))
        else:
            lines.append(f'{figure}: in no row, not judged')
        table = [['corner', REFERENCE, 'tolerance', *steps]]
        for entry in entries:
            where = entry['key'] + (f' #{entry["index"] + 1}' if entry['count'] > 1 else '')
            cells = [where, entry['reference'], '-' if entry['tolerance'] is None else f'{entry["tolerance"]:.3g}']
            for step in steps:
                result = entry['steps'][step]
                verdict = '' if entry['tolerance'] is None else (' pass' if result['ok'] else ' FAIL')
                if result['change'] is None:
                    cells.append(f'{result["why"]}{verdict}')
                else:
                    cells.append(f'{result["value"]} {number(result["change"])}{verdict}')
            table.append(cells)
        lines += columns(table)
        if any(entry['coarse'] for entry in entries):
            lines.append(f'note: {figure} is printed with fewer digits than a tenth of its tolerance needs')
        lines.append('')

    lines.append(f'largest step that holds every judged figure at every corner: {summary["chosen"]}')
    for step in steps:
        if summary['holds'][step]:
            if not summary['holds'][steps[0]] or steps.index(step) > steps.index(summary['chosen']):
                lines.append(f'{step} holds, but a shorter step does not, so it is not taken')
            continue
        lines.append(f'{step} does not hold: ' + moves(summary['results'], step, True))
    for step in steps:
        if moves(summary['results'], step, False):
            lines.append(f'{step} moves a figure of a stretch row past its tolerance, which sets no step: '
                         + moves(summary['results'], step, False))
    lines.append('')

    lines.append('CPU seconds of each run, ngspice with one thread; set-up is the deck with a single step of 1 ps, '
                 'models the kit\'s models with one resistor')
    table = [['corner', REFERENCE, *steps, 'set-up', 'models']]
    for key in summary['keys']:
        table.append([key, *(f'{summary["cpu"][key][step]:.2f}' for step in [REFERENCE] + steps),
                      f'{summary["setup"][key]:.2f}', f'{summary["models"][key]:.2f}'])
    count = len(summary['keys'])
    for label, scale in (('mean', 1 / count), ('total', 1)):
        table.append([label, *(f'{scale * sum(summary["cpu"][key][step] for key in summary["keys"]):.2f}'
                               for step in [REFERENCE] + steps),
                      f'{scale * sum(summary["setup"].values()):.2f}', f'{scale * sum(summary["models"].values()):.2f}'])
    lines += columns(table)
    lines.append(f'signoff sim took {summary["signoff_cpu"]:.1f} CPU seconds in all, its extraction included')
    # signoff sim judges every row at the corners it is given, a row's own
    # corners aside
    for line in summary['missed']:
        lines.append(f'signoff sim: {line}')
    return '\n'.join(lines) + '\n'


def commit():
    try:
        head = subprocess.run(['git', 'rev-parse', '--short', 'HEAD'], capture_output=True, text=True, check=True).stdout.strip()
        changed = subprocess.run(['git', 'status', '--porcelain', '--untracked-files=no'], capture_output=True,
                                 text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return 'unknown'
    return head + (' with uncommitted changes' if changed else '')


def study(arguments):
    config = load(arguments.config)
    entry = bench_entry(config, arguments.config, arguments.bench)
    corners = corner_names(config, arguments.config, arguments.corner, arguments.bench)
    steps = candidates(arguments.steps)
    if arguments.jobs < 1:
        raise Failure(f'{arguments.jobs} jobs')
    if not judging(config, arguments.bench):
        raise Failure(f'no row of {arguments.config} judges a figure of bench {arguments.bench}')
    check_deck(entry, arguments.bench)

    revision = commit()
    folder = os.path.abspath(arguments.folder)
    os.makedirs(folder, exist_ok=True)
    for name in ('bin', 'setup'):
        shutil.rmtree(os.path.join(folder, name), ignore_errors=True)
    for name in ('steps.json', 'steps.txt'):
        if os.path.exists(os.path.join(folder, name)):
            os.remove(os.path.join(folder, name))

    keys, runs, signoff_cpu, missed, out = simulate(arguments, corners, steps, folder)
    pending = pending_rows(arguments.config, config)
    results = judge(config, arguments.bench, keys, runs, steps, pending)
    printed = {entry['figure'] for entry in results}
    waiting = sorted({row['name'] for figure, found in judging(config, arguments.bench).items() for row in found
                      if (row['name'] in pending or row.get('stretch')) and figure not in printed})
    holds, chosen = verdicts(results, steps)
    cpu = {key: {step: cpu_seconds(runs[(key, step)]) for step in [REFERENCE] + steps} for key in keys}

    decks = {key: setup_decks(runs[(key, REFERENCE)], os.path.join(folder, 'setup', re.sub(r'[^\w.+-]', '_', key)))
             for key in keys}
    environment = os.environ | {'SPICE_USERINIT_DIR': os.path.join(out, 'spice'), 'OMP_NUM_THREADS': '1'}
    if not os.path.isfile(os.path.join(out, 'spice', '.spiceinit')):
        raise Failure(f'signoff left no {os.path.join(out, "spice", ".spiceinit")}')
    seconds = timed_runs(arguments.jobs, [place for key in keys for place in decks[key].values()], environment)

    summary = {
        'bench': arguments.bench, 'config': config, 'command': ' '.join(['python3', 'bench/steps.py', *sys.argv[1:]]),
        'commit': revision, 'runs': os.path.join(out, 'spec', arguments.bench), 'keys': keys, 'steps': steps,
        'results': results, 'holds': holds, 'chosen': chosen, 'cpu': cpu,
        'setup': {key: seconds[decks[key]['deck']] for key in keys},
        'models': {key: seconds[decks[key]['models']] for key in keys},
        'signoff_cpu': signoff_cpu, 'missed': missed, 'waiting': waiting,
    }
    text = report(summary)
    write(os.path.join(folder, 'steps.txt'), text)
    with open(os.path.join(folder, 'steps.json'), 'w') as handle:
        json.dump(summary, handle, indent=1, default=str)
    sys.stdout.write(text)
    return 0


def tolerances(arguments):
    config = load(arguments.config)
    bench_entry(config, arguments.config, arguments.bench)
    rows = judging(config, arguments.bench)
    if not rows:
        raise Failure(f'no row of {arguments.config} judges a figure of bench {arguments.bench}')
    for figure, chosen in rows.items():
        for row in chosen:
            value, text = tolerance(row)
            corners = ', '.join(row['corners']) if 'corners' in row else 'every corner'
            print(f'{figure} = {"relative" if value is None else f"{value:.6g}"}  row {row["name"]}, {text}, {corners}')
    return 0


# the reST tables of a set of studies

def rest(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = '  '.join('=' * width for width in widths)
    lines = [rule, '  '.join(str(cell).ljust(width) for cell, width in zip(header, widths)), rule]
    lines += ['  '.join(str(cell).ljust(width) for cell, width in zip(row, widths)) for row in rows]
    lines.append(rule)
    return [line.rstrip() for line in lines]


def table(arguments):
    config = load(arguments.config)
    summaries = []
    plain = []
    for bench in arguments.benches:
        entry = bench_entry(config, arguments.config, bench)
        try:
            check_deck(entry, bench)
        except Failure as error:
            if 'runs no transient' not in str(error):
                raise
            plain.append(bench)
            continue
        path = os.path.join(arguments.folder, bench, 'steps.json')
        summary = json.loads(read(path, 'study'))
        # the step by the rule as it stands, for a study written before it changed
        stretch = {row['name'] for row in summary['config'].get('spec', []) if row.get('stretch')}
        for entry in summary['results']:
            entry.setdefault('binding', any(name not in stretch for name in entry['rows']))
        summary['holds'], summary['chosen'] = verdicts(summary['results'], summary['steps'])
        if summary['bench'] != bench:
            raise Failure(f'{path} is a study of {summary["bench"]}, not {bench}')
        summaries.append(summary)
    if not summaries:
        raise Failure('no study to tabulate')

    made = {}
    for summary in summaries:
        made.setdefault((re.sub(rf'\b{summary["bench"]}\b', 'BENCH', summary['command']), summary['commit']), []).append(summary['bench'])
    origin = '; '.join(f'{command} at commit {head}' + (f' ({", ".join(benches)})' if len(made) > 1 else '')
                       for (command, head), benches in made.items())
    lines = [f'.. generated by python3 bench/steps.py table from {origin}; do not edit', '']

    reference = nanoseconds_text(REFERENCE)
    header = ['Bench', 'Step', 'Corners', f'Run at {reference} (s)', 'Run at step (s)', f'All at {reference} (s)',
              'All at step (s)', 'Set-up (s)', 'Models (s)', 'Next step']
    rows = []
    for summary in summaries:
        keys, chosen, steps = summary['keys'], summary['chosen'], summary['steps']
        total = {step: sum(summary['cpu'][key][step] for key in keys) for step in [REFERENCE] + steps}
        larger = [step for step in steps if chosen == REFERENCE or steps.index(step) > steps.index(chosen)]
        following = '-'
        if larger:
            failing = sorted(worst(summary['results'], larger[0], True).items(), key=lambda item: -item[1]['share'])
            following = nanoseconds_text(larger[0]) + (' holds' if summary['holds'][larger[0]] else f' fails on {failing[0][0]}')
        rows.append([summary['bench'], nanoseconds_text(chosen), len(keys), f'{total[REFERENCE] / len(keys):.1f}',
                     f'{total[chosen] / len(keys):.1f}', f'{total[REFERENCE]:.0f}', f'{total[chosen]:.0f}',
                     f'{sum(summary["setup"].values()) / len(keys):.2f}', f'{sum(summary["models"].values()) / len(keys):.2f}',
                     following])
    for bench in plain:
        rows.append([bench, 'DC', '-', '-', '-', '-', '-', '-', '-', 'no time step'])
    lines += rest(header, rows) + ['']

    header = ['Bench', 'Figure', 'Unit', 'Tolerance', 'Step', 'Worst change', 'Of tolerance', 'Corner']
    rows = []
    for summary in summaries:
        step = summary['chosen'] if summary['chosen'] != REFERENCE else summary['steps'][0]
        units = {figure: chosen[0].get('unit', '-') for figure, chosen in judging(summary['config'], summary['bench']).items()}
        binding = worst(summary['results'], step, True)
        for figure, found in worst(summary['results'], step).items():
            change = found['why'] if found['change'] is None else f'{found["change"]:+.3g}'
            share = '-' if math.isinf(found['share']) else f'{100 * found["share"]:.0f} %'
            name = figure if figure in binding else f'{figure} (stretch)'
            rows.append([summary['bench'], name, units[figure], f'{found["tolerance"]:.3g}', nanoseconds_text(step),
                         change, share, found['key']])
    lines += rest(header, rows)
    sys.stdout.write('\n'.join(lines) + '\n')
    return 0


def main():
    common = argparse.ArgumentParser(add_help=False)
    common.add_argument('--config', default='signoff/lpscdac.toml', help='signoff configuration (default: %(default)s)')
    parser = argparse.ArgumentParser(description='The largest maximum step of a bench whose figures stay within '
                                     f'their tolerances of the run at {REFERENCE}, through signoff sim.')
    commands = parser.add_subparsers(dest='command', required=True)
    one = commands.add_parser('study', parents=[common], help='run a bench at the reference and at each step, at every corner')
    one.add_argument('bench')
    one.add_argument('steps', nargs='+', metavar='STEP', help='maximum steps such as 0.2n')
    one.add_argument('--corner', help='these corners, with commas between them (default: every corner)')
    one.add_argument('--folder', required=True, help='folder of the runs, the report and steps.json')
    one.add_argument('--jobs', type=int, default=3, help='ngspice runs at once (default: %(default)s)')
    one.set_defaults(action=study)
    two = commands.add_parser('tolerances', parents=[common], help='the tolerance of each judged figure of a bench')
    two.add_argument('bench')
    two.set_defaults(action=tolerances)
    three = commands.add_parser('table', parents=[common], help='reST tables of finished studies, on stdout')
    three.add_argument('benches', nargs='+', metavar='BENCH')
    three.add_argument('--folder', required=True, help='folder that holds a study folder for each bench')
    three.set_defaults(action=table)
    arguments = parser.parse_args()
    try:
        return arguments.action(arguments)
    except Failure as error:
        print(f'steps: {error}', file=sys.stderr)
        return 1


if __name__ == '__main__':
    sys.exit(main())
