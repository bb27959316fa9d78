import argparse
import itertools
import sys

# the mean charge that one half draws from each reference on a repeated bit
# pattern, by H_lp(z) with beta = 1/11 and gamma = 1 - beta: X starts each
# phase 1 at FB after the last sharing and ends at the reference of its bit


def periodic(pattern, beta, vcm, vrefp, vrefn):
    gamma = 1 - beta
    fb = vcm
    for _ in range(400):
        for bit in pattern:
            after = fb + beta * ((vrefp if bit else vrefn) - fb)
            fb = vcm + gamma * (after - vcm)
    afters = []
    for bit in pattern:
        after = fb + beta * ((vrefp if bit else vrefn) - fb)
        afters.append(after)
        fb = vcm + gamma * (after - vcm)
    return afters


def draws(pattern, beta=1 / 11, vcm=0.45, vrefp=1.2, vrefn=0.0):
    afters = periodic(pattern, beta, vcm, vrefp, vrefn)
    length = len(pattern)
    positive = sum(vrefp - afters[k - 1] for k, bit in enumerate(pattern) if bit) / length
    negative = sum(afters[k - 1] - vrefn for k, bit in enumerate(pattern) if not bit) / length
    return positive, negative


def main():
    parser = argparse.ArgumentParser(description='mean step of X towards each reference, in V a period, '
                                     'for every repeated bit pattern of one half')
    parser.add_argument('--bits', type=int, default=10, help='longest pattern (default: %(default)s)')
    parser.add_argument('--vcm', type=float, default=0.45)
    arguments = parser.parse_args()
    if not 1 <= arguments.bits <= 16:
        print('iref_patterns: --bits must be 1 to 16', file=sys.stderr)
        return 1

    found = {}
    for length in range(1, arguments.bits + 1):
        for pattern in itertools.product((0, 1), repeat=length):
            found.setdefault(draws(pattern, vcm=arguments.vcm), ''.join(map(str, pattern)))
    for index, reference in enumerate(('VREFP', 'VREFN')):
        ranked = sorted(found.items(), key=lambda item: -item[0][index])
        print(f'{reference}: worst {ranked[0][1]} {ranked[0][0][index]:.4f} V')
        for name in ('1', '0', '10', '110', '100', '1110', '1000'):
            print(f'  {name:6} {draws([int(bit) for bit in name], vcm=arguments.vcm)[index]:.4f} V')
    return 0


if __name__ == '__main__':
    sys.exit(main())
