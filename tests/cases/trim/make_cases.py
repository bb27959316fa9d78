import argparse
import os
import re
import sys

TARGET = 1.2716
LAST = 15
SPEC = ('tt', 'ss_cold', 'ss_hot', 'ff_cold', 'ff_hot', 'sf_cold', 'sf_hot', 'fs_cold', 'fs_hot')
SCALE = {'cold': 1.172, 'hot': 0.78}

# the code, as a real number, at which tau of each half meets the target,
# and its step from one code to the next in us
RUNS = {}
for index, corner in enumerate(SPEC):
    RUNS[f'signoff/trim/{corner}'] = (9.6 + 0.02 * index, 0.0400 + 0.0002 * index, 9.7 - 0.01 * index, 0.0401)
for index, corner in enumerate(SPEC[1:]):
    temperature = corner.split('_')[1]
    code = 13.9 if temperature == 'cold' else 1.2
    step = 0.0400 * SCALE[temperature]
    RUNS[f'signoff/trim_scaled/{corner}'] = (code + 0.03 * index, step, code - 0.02 * index, step + 0.0001)
RUNS['extremes/trim_scaled/tt'] = (9.46, 0.04, 9.71, 0.04)
RUNS['extremes/trim_scaled/rc_high_cold'] = (20.0, 0.060, 19.0, 0.062)
RUNS['extremes/trim_scaled/rc_low_hot'] = (-11.0, 0.024, -12.0, 0.026)


def margin(first, final):
    return 100 * min(max(first, final) / TARGET - 1, 1 - min(first, final) / TARGET)


def log(run, halves):
    bench, corner = run.split('/')[1:]
    taus = {half: (TARGET + code * step, step) for half, (code, step) in halves.items()}

    def tau(half, code):
        first, step = taus[half]
        return first - code * step

    mean = sum(code for code, _ in halves.values()) / 2
    chosen = max(0, min(LAST, round(mean)))
    codes = list(dict.fromkeys((0, LAST, chosen)))
    lines = []
    if bench == 'trim_scaled':
        lines.append(f'netlist with the leff of 18 xhigh_po segments scaled by 1.00000: {corner}')
    for code in codes:
        lines.append(f'code {code}: tau {tau("p", code):.5f} us on FBP, {tau("n", code):.5f} us on FBN')
    lines.append(f'code {chosen} chosen for {TARGET:.5f} us after {len(codes)} runs')
    for half in ('p', 'n'):
        lines.append(f'half {half} at code {chosen}: tau {tau(half, chosen):.5g} us')
    for index, half in enumerate(('p', 'n')):
        first, final = tau(half, 0), tau(half, LAST)
        lines += [f'tau_us = {tau(half, chosen):.7g}',
                  f'range_margin_pct = {margin(first, final):.6g}',
                  f'pole_us = {0.485 * tau(half, chosen):.7g}',
                  f'tau_code0_us = {first:.7g}',
                  f'tau_code{LAST}_us = {final:.7g}',
                  f'beta = {0.0908 + 0.0001 * index:.8g}',
                  f'r_kohm = {110 - 0.01 * index:.7g}',
                  f'tau_hand_error_pct = {0.4 + 0.2 * index:.6g}']
        if bench == 'trim':
            lines += [f'span_cold_margin_pct = {2.2 - 0.1 * index:.6g}', f'span_hot_margin_pct = {1.9 + 0.2 * index:.6g}']
    lines += [f'code = {chosen}', f'runs = {len(codes)}']
    return '\n'.join(lines) + '\n'


def main():
    parser = argparse.ArgumentParser(description='the outputs of calib/trim.tcl that make trim leaves in its '
                                     'folder, one for each bench and corner, with tau linear in the code')
    parser.add_argument('folder')
    parser.add_argument('--mirror', action='store_true', help='swap the halves')
    parser.add_argument('settings', nargs='*', metavar='RUN:NAME=VALUE',
                        help='RUN as extremes/trim_scaled/rc_low_hot, NAME one of code_p, code_n, step_p, step_n')
    arguments = parser.parse_args()
    runs = {run: {'p': [p, dp], 'n': [n, dn]} for run, (p, dp, n, dn) in RUNS.items()}
    for setting in arguments.settings:
        match = re.fullmatch(r'([\w/]+):(code|step)_([pn])=(\S+)', setting)
        if not match or match[1] not in runs:
            sys.exit(f'make_cases: "{setting}" is not RUN:NAME=VALUE of a known run')
        runs[match[1]][match[3]][match[2] == 'step'] = float(match[4])
    for run, halves in runs.items():
        if arguments.mirror:
            halves = {'p': halves['n'], 'n': halves['p']}
        out, bench, corner = run.split('/')
        folder = os.path.join(arguments.folder, out, 'spec', bench, corner)
        os.makedirs(folder, exist_ok=True)
        with open(os.path.join(folder, 'command.log'), 'w') as handle:
            handle.write(log(run, halves))


if __name__ == '__main__':
    main()
