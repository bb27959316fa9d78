import os
import re
import subprocess
import sys

# a command bench around a plain deck: the header, the netlist and the deck
# in run.sp as bench/share.py writes it, its figures echoed on stdout
deck = open(sys.argv[1]).read().split('\n')
folder = os.environ['SIGNOFF_DIR']
header = open(os.environ['SIGNOFF_HEADER']).read()
parameters = [line for line in header.split('\n') if line.lower().startswith('.param')]
body = [line for line in deck[1:] if line.strip().lower() != '.end']
with open(os.path.join(folder, 'run.sp'), 'w') as handle:
    handle.write('\n'.join(['* command case', header.rstrip('\n'), '.include cells.spice', *body, *parameters, '.end']) + '\n')
with open(os.path.join(folder, 'run.log'), 'w') as log:
    status = subprocess.run(['ngspice', '-b', 'run.sp'], cwd=folder, stdout=log, stderr=subprocess.STDOUT).returncode
text = open(os.path.join(folder, 'run.log')).read()
for line in text.split('\n'):
    if re.match(r'^\w+ = \S+$', line):
        print(line)
sys.exit(status)
