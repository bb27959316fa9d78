import os
import subprocess
import sys

# appends "user_s system_s exit_status" of the program and its children to
# timed.txt in the folder where it runs
if len(sys.argv) < 2:
    print('timed: no program to run', file=sys.stderr)
    sys.exit(2)

try:
    process = subprocess.Popen(sys.argv[1:])
except OSError as error:
    print(f'timed: {sys.argv[1]} did not start: {error.strerror}', file=sys.stderr)
    sys.exit(127)

_, status, usage = os.wait4(process.pid, 0)
code = os.waitstatus_to_exitcode(status)
with open('timed.txt', 'a') as handle:
    handle.write(f'{usage.ru_utime:.3f} {usage.ru_stime:.3f} {code}\n')
sys.exit(code if code >= 0 else 128 - code)
