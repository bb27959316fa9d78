import argparse
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from gate_level import figure  # noqa: E402
from oxide import Failure  # noqa: E402

# the typical corner of the specification
CORNER = {'vdd': 1.8, 'vrefp': 1.2, 'vrefn': 0.0, 'fclk': 8.2404e6}
TEMP = 27
STEP = re.compile(r'^([0-9.]+)n$')


def read(path, what):
    try:
        with open(path, errors='replace') as handle:
            return handle.read()
    except OSError as error:
        raise Failure(f'{what} {path}: {error.strerror}')


# the bench deck around the extracted cell, at one maximum step
def deck(bench, netlist, kit, step):
    text = re.sub(r'^\.subckt .*?^\.ends\s*$', '', bench, flags=re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not re.search(r'^\.param .*\btstep=', text, re.MULTILINE):
        raise Failure('the deck sets no tstep parameter')
    text = re.sub(r'\btstep=\S+', f'tstep={step}', text)
    lines = text.split('\n')
    header = [
        '.param ' + ' '.join(f'{key}={value}' for key, value in CORNER.items()),
        f'.lib {os.path.join(kit, "libs.tech", "combined", "sky130.lib.spice")} tt',
        f'.temp {TEMP}',
        f'.include {os.path.abspath(netlist)}',
    ]
    return '\n'.join(lines[:1] + header + lines[1:])


def start(folder, text):
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, 'run.sp'), 'w') as handle:
        handle.write(text)
    with open(os.path.join(folder, '.spiceinit'), 'w') as handle:
        handle.write('set num_threads=1\n')
    with open(os.path.join(folder, 'run.log'), 'w') as log:
        return subprocess.Popen(['ngspice', '-b', 'run.sp'], cwd=folder, stdout=log, stderr=subprocess.STDOUT)


# the CPU time of one run from its own resource usage, so that the runs
# can share the machine
def finish(folder, process):
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    if process.returncode != 0:
        raise Failure(f'ngspice exited with {process.returncode} in {folder}')
    jump = figure(folder, 'fbp_jump_mv')
    return cpu, jump


def main():
    parser = argparse.ArgumentParser(description='CPU time per clock period of a bench on an extracted cell.')
    parser.add_argument('--deck', required=True)
    parser.add_argument('--netlist', required=True)
    parser.add_argument('--periods', type=int, required=True)
    parser.add_argument('--folder', required=True)
    parser.add_argument('steps', nargs='+', metavar='STEP', help='maximum steps such as 0.1n')
    arguments = parser.parse_args()

    try:
        if arguments.periods < 1:
            raise Failure(f'{arguments.periods} periods')
        for step in arguments.steps:
            if not STEP.match(step) or float(STEP.match(step).group(1)) <= 0:
                raise Failure(f'"{step}" is not a step in ns such as 0.1n')
        kit = os.path.join(os.environ.get('PDK_ROOT', '/opt/pdk'), os.environ.get('PDK', 'sky130A'))
        bench = read(arguments.deck, 'deck')
        read(arguments.netlist, 'netlist')
        runs = []
        for step in arguments.steps:
            folder = os.path.join(arguments.folder, step)
            runs.append((step, folder, start(folder, deck(bench, arguments.netlist, kit, step))))
        results = []
        failures = []
        for step, folder, process in runs:
            try:
                results.append((step,) + finish(folder, process))
            except Failure as error:
                failures.append(str(error))
        if failures:
            raise Failure('; '.join(failures))
    except Failure as error:
        print(f'cost: {error}', file=sys.stderr)
        return 1

    reference = results[0][2]
    for step, cpu, jump in results:
        change = 100 * (jump - reference) / reference
        print(f'step {step}: cpu_s_per_period = {cpu / arguments.periods:.3g}, '
              f'fbp_jump_mv = {jump:.4f}, change = {change:+.3f} %')
    return 0


if __name__ == '__main__':
    sys.exit(main())
