import argparse
import os
import re
import shutil
import subprocess
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
from oxide import Failure, read  # noqa: E402
from steps import SUMMARY, load  # noqa: E402

CELLS = ('lpscdac', 'lpscdac_s2')
ROW = re.compile(r'^row (\S+), ([^:]+):')


def whole(text, what, least=1):
    if not re.fullmatch(r'[0-9]+', text.strip()) or int(text) < least:
        raise Failure(f'{what} "{text}" is not a whole number of at least {least}')
    return int(text)


def corners_of(config, path, process):
    processes = list(dict.fromkeys(corner.get('process', '') for corner in config.get('corner', [])))
    if not processes:
        raise Failure(f'{path} has no [[corner]]')
    if not process.strip():
        raise Failure(f'no process given; the processes of {path} are {", ".join(processes)}')
    found = [corner['name'] for corner in config['corner'] if corner.get('process') == process]
    if not found:
        raise Failure(f'no corner of process "{process}" in {path}; its processes are {", ".join(processes)}')
    return found


def benches_of(config, path):
    found = [bench['name'] for bench in config.get('bench', []) if bench.get('cell') in CELLS]
    if not found:
        raise Failure(f'{path} has no bench of {" or ".join(CELLS)}')
    return found


# signoff's output, passed on as it comes and kept
def run(command, log):
    start = time.monotonic()
    try:
        process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except OSError as error:
        raise Failure(f'{command[0]} did not start: {error.strerror}')
    lines = []
    for line in process.stdout:
        sys.stdout.write(line)
        sys.stdout.flush()
        lines.append(line.rstrip('\n'))
    _, status, usage = os.wait4(process.pid, 0)
    code = os.waitstatus_to_exitcode(status)
    if os.path.isdir(os.path.dirname(log)):
        with open(log, 'w') as handle:
            handle.write('\n'.join(lines) + '\n')
    return code, lines, time.monotonic() - start, usage.ru_utime + usage.ru_stime


# a run that failed or is missing; the rows are signoff's to judge, and its
# table shows them, so a missed row does not stop the command. signoff exits
# with 1 for a missed row as well as for a failed run
def judge(config, path, lines, code, benches, corners):
    last = lines[-1] if lines else 'no output'
    if code is not None and code not in (0, 1):
        raise Failure(f'signoff sim exited with {code}: {last}')
    problems = []
    for bench in benches:
        for corner in corners:
            found = [line for line in lines if line.startswith(f'{bench} {corner}: ')]
            if not found:
                problems.append(f'{bench} did not run at {corner}')
            elif not SUMMARY.match(found[0].split(': ', 1)[1]):
                problems.append(found[0])
    rows = {row['name'] for row in config.get('spec', [])}
    verdicts = [match.groups() for match in map(ROW.match, lines) if match]
    if not verdicts:
        raise Failure(f'signoff sim judged no row: {last}')
    for name, status in verdicts:
        if name not in rows:
            raise Failure(f'signoff sim judged a row {name} that {path} does not hold')
    if code == 1 and not problems and all(status in ('met', 'measured') for _, status in verdicts):
        raise Failure(f'signoff sim exited with 1: {last}')
    return problems


def main():
    parser = argparse.ArgumentParser(description='every bench of the DAC and of S2 at the corners of one process, '
                                     'on the extracted netlists, through signoff sim')
    parser.add_argument('process', help='a process of the corner table, such as tt or ss')
    parser.add_argument('--config', default='signoff/lpscdac.toml')
    parser.add_argument('--jobs', default='2', help='ngspice runs at once (default: %(default)s)')
    parser.add_argument('--folder', default='build/sim', help='the runs go to FOLDER/PROCESS (default: %(default)s)')
    parser.add_argument('--check', action='store_true', help='check the arguments and run nothing')
    parser.add_argument('--read', action='store_true', help='read a finished run in FOLDER/PROCESS')
    arguments = parser.parse_args()
    try:
        jobs = whole(arguments.jobs, 'the number of jobs')
        config = load(arguments.config)
        corners = corners_of(config, arguments.config, arguments.process)
        benches = benches_of(config, arguments.config)
        if arguments.check:
            return 0
        out = os.path.join(arguments.folder, arguments.process)
        log = os.path.join(out, 'signoff.log')
        if arguments.read:
            code, lines = None, read(log, 'log of signoff sim').rstrip('\n').split('\n')
        else:
            signoff = shutil.which('signoff')
            if not signoff:
                raise Failure('signoff is not on PATH')
            command = [signoff, 'sim', arguments.config, *benches, '--corner', ','.join(corners),
                       '--samples', '0', '-j', str(jobs), '--out', out]
            print('signoff', *command[1:], flush=True)
            code, lines, wall, cpu = run(command, log)
        problems = judge(config, arguments.config, lines, code, benches, corners)

        table = os.path.join(out, 'spec', 'table.md')
        text = read(table, 'table')
        if not text.startswith('| Row |') or len(text.strip().split('\n')) < 3:
            raise Failure(f'{table} holds no table of rows')
        print()
        print(text.rstrip('\n'))
        print()
        if not arguments.read:
            print(f'{len(benches)} benches at {", ".join(corners)} in {wall:.0f} s wall and {cpu:.0f} CPU seconds, '
                  f'runs in {out}')
        if problems:
            raise Failure(f'{len(problems)} failed: ' + '; '.join(problems))
    except Failure as failure:
        print(f'sim: {failure}', file=sys.stderr)
        return 1
    return 0


if __name__ == '__main__':
    sys.exit(main())
