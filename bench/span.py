import argparse
import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from gate_level import parameter  # noqa: E402
from oxide import Failure, expand  # noqa: E402
from resistance import figures, hand_values  # noqa: E402


# Ts/tau = a/R - back: the decay through R, and the share of the FB
# difference that S2 gives back at its edges, which does not scale with R
def fit(points):
    count = len(points)
    xs = [1 / r for r, _ in points]
    ys = [y for _, y in points]
    mean_x = sum(xs) / count
    mean_y = sum(ys) / count
    spread = sum((x - mean_x) ** 2 for x in xs)
    if spread <= 0:
        raise Failure('the codes give one resistance, so the decay cannot be fitted')
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread
    return slope, slope * mean_x - mean_y


def main():
    parser = argparse.ArgumentParser(
        description='margins of the trim span at the coldest and hottest corner, from tau at three codes')
    parser.add_argument('--dir', help='run folder (default: $SIGNOFF_DIR)')
    parser.add_argument('--hand', required=True, help='hand values written by aqu::lpscdac')
    parser.add_argument('--target', type=float, required=True, help='tau aimed at, in us')
    arguments = parser.parse_args()

    folder = arguments.dir or os.environ.get('SIGNOFF_DIR')
    try:
        if not folder:
            raise Failure('no run folder: give --dir or set SIGNOFF_DIR')
        if not arguments.target > 0:
            raise Failure(f'target {arguments.target} us is not above zero')
        values, hand = hand_values(arguments.hand)
        deck = os.path.join(folder, 'run.sp')
        if not os.path.isfile(deck):
            raise Failure(f'no deck {deck}')
        period = 1e6 / parameter(expand(deck, 'run folder', folder, title=True), 'fclk')
        log = os.path.join(folder, 'run.log')
        found = figures(log, 'log', re.compile(r'^tau_[pn]_code\d+_us$'))
        results = {}
        for half in 'pn':
            points = []
            for name, tau in found.items():
                match = re.match(rf'^tau_{half}_code(\d+)_us$', name)
                if not match:
                    continue
                code = int(match.group(1))
                if code >= len(hand):
                    raise Failure(f'{log}: code {code} is past the string')
                if tau <= 0:
                    raise Failure(f'{log}: {name} is not above zero')
                points.append((hand[code], period / tau))
            if len(points) < 3:
                raise Failure(f'{log}: {len(points)} codes of half {half}, where three are needed')
            results[half] = fit(points)
    except Failure as failure:
        print(f'span: {failure}', file=sys.stderr)
        return 1

    for half, (slope, back) in results.items():
        need = slope / (period / arguments.target + back)
        cold = 100 * (need / values['cold_scale'] / hand[-1] - 1)
        hot = 100 * (hand[0] * values['hot_scale'] / need - 1)
        print(f'span_cold_margin_pct = {cold:.6g}')
        print(f'span_hot_margin_pct = {hot:.6g}')
        print(f'half {half}: C {period / slope * 1e6:.5g} pF, given back {100 * back:.4g} % a period, '
              f'R for {arguments.target:g} us at 27 C {need / 1e3:.5g} kohm, at -40 C and 125 C '
              f'{need / values["cold_scale"] / 1e3:.5g} and {need / values["hot_scale"] / 1e3:.5g} '
              f'kohm against codes {len(hand) - 1} and 0 at {hand[-1] / 1e3:.5g} and {hand[0] / 1e3:.5g}')
    return 0


if __name__ == '__main__':
    sys.exit(main())
