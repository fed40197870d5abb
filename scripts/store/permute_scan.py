#!/usr/bin/env python3
"""Scan seeded node orders of the fresh deck for aborts (issue 23; how
scripts/store/permute_test.py's ORDERS were found).

Runs permute_test's fresh deck (scripts/store/fresh.py --chips 1 --bits 4
--cycles 40, the same run() and tags) on the orders <first>..<last> of each
kind ('' plain, 's' terminals swapped), in that fixed order, JOBS at a time,
with the simulator options of ACMIRA_BENCH_OPTIONS=OPTS ('' by default: the
options before issue 22).  Prints one row per order: aborted at which time
(and the node ngspice names), or completed with its bits and figures.

usage: permute_scan.py [--first 1] [--last 30] [--kinds ,s] [--opts ''] [--jobs 2]
       permute_scan.py --orders 0,7,12s --current     (the options of benchopts.py)
"""
import argparse
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import permute_test as P  # noqa: E402
from acmira.benchopts import BENCH_OPTIONS  # noqa: E402

TIME = re.compile(r'timestep too small;?\s*time\s*=\s*([-+0-9.eE]+)', re.I)
NODE = re.compile(r'trouble with node "?([^"\s]+)', re.I)


def abort_info(spec, opts):
    """(time in ns or None, node or '') from the run's ngspice log."""
    tag = 'permute_fresh_%s%s' % (spec, '_oldopt' if opts is not None else '')
    rundir = os.path.join(P.ROOT, 'build', 'store', tag)
    for lg in sorted(x for x in os.listdir(rundir) if x.endswith('.log')):
        txt = open(os.path.join(rundir, lg), errors='replace').read()
        m = TIME.search(txt)
        if m:
            n = NODE.search(txt[m.start():])
            return float(m.group(1)) * 1e9, n.group(1) if n else ''
    return None, ''


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument('--first', type=int, default=1)
    ap.add_argument('--last', type=int, default=30)
    ap.add_argument('--kinds', default=',s', help="comma-separated suffixes ('' plain, s, d)")
    ap.add_argument('--orders', help='explicit comma-separated specs instead of first..last x kinds')
    ap.add_argument('--opts', default='', help="ACMIRA_BENCH_OPTIONS ('' = before issue 22)")
    ap.add_argument('--current', action='store_true',
                    help='the current options (benchopts.BENCH_OPTIONS) instead of --opts')
    ap.add_argument('--jobs', type=int, default=2)
    a = ap.parse_args()
    if a.orders:
        specs = a.orders.split(',')
    else:
        specs = ['%d%s' % (n, k) for k in a.kinds.split(',') for n in range(a.first, a.last + 1)]
    opts = None if a.current else a.opts
    with ThreadPoolExecutor(a.jobs) as ex:
        res = list(ex.map(lambda s: P.run('fresh', s, opts), specs))
    print('options: %s' % ('current (%s)' % BENCH_OPTIONS if opts is None else repr(opts)))
    print('| order | outcome | bits | energy fJ | clear ns | settle ns |')
    print('|---|---|---|---|---|---|')
    nab = 0
    for s, r in zip(specs, res):
        t, node = abort_info(s, opts)
        if r['why'] and r['why'].startswith('aborted'):
            nab += 1
            print('| %s | aborted at %s ns (%s) | | | | |' % (s, '%.1f' % t if t is not None else '?', node or '?'))
        elif r['why']:
            print('| %s | FAILED: %s | %s | | | |' % (s, r['why'], r['bits'] or ''))
        else:
            f = r['figs']
            print('| %s | completed | %s | %.2f | %.2f | %.2f |' % (
                s, r['bits'], f['energy_fJ'], f['clear_ns'], f['settle_ns']))
    print('%d of %d orders aborted' % (nab, len(specs)))
    return 0


if __name__ == '__main__':
    sys.exit(main())
