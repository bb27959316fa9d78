import os
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
CORNERS = {
    'signoff/lpscdac.toml': {
        'trim': ['tt', 'ss_cold', 'ss_hot', 'ff_cold', 'ff_hot', 'sf_cold', 'sf_hot', 'fs_cold', 'fs_hot'],
        'trim_scaled': ['ss_cold', 'ss_hot', 'ff_cold', 'ff_hot', 'sf_cold', 'sf_hot', 'fs_cold', 'fs_hot']},
    'signoff/lpscdac_extremes.toml': {'trim_scaled': ['tt', 'rc_high_cold', 'rc_low_hot']},
}

arguments = sys.argv[1:]
config, benches = arguments[1], arguments[2:arguments.index('--samples')]
out = arguments[arguments.index('--out') + 1]
# fail:BENCH:CORNER reports that run as failed, skip:BENCH:CORNER leaves its
# line out, and exit:N ends with N
behaviour, _, what = os.environ.get('AQU_TRIM_STANDIN', '').partition(':')
subprocess.run([sys.executable, os.path.join(HERE, 'make_cases.py'), os.path.dirname(out)], check=True)
for bench in benches:
    for corner in CORNERS[config][bench]:
        if behaviour == 'skip' and what == f'{bench}:{corner}':
            continue
        if behaviour == 'fail' and what == f'{bench}:{corner}':
            print(f'{bench} {corner}: the command exited with 1; see {out}/spec/{bench}/{corner}/command.log')
        else:
            print(f'{bench} {corner}: tau_us=1.2556..1.2596, code=10, runs=3')
print(f'Not a sign-off. Extracted netlists; runs in {out}/spec')
sys.exit(int(what) if behaviour == 'exit' else 0)
