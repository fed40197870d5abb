#!/usr/bin/env python3
"""(a) Offset tests: SPICE (parasitic netlists) against the Verilog models.

For each corner (tt, ss) one ngspice process simulates the three cells; a
small offset current sinks from Q (sign +) or from QB (sign -) while the
cell resolves (srampuf: VSW power-up; trng: CLK release; cspuf: EN
release with VBN from the stated bias: a diode-connected nfet fed by IREF).
A current pulled from Q makes Q lose: Q=0, Y=1 for +; Y=0 for -.  The same
forced preference is given to the Verilog models (tests/cases/store/
store_models.v, parameter FORCE) and their Y must equal the SPICE Y, and Y
must be a valid level (within 10 % of a rail).
usage: offset.py [--cells-dir build/cells] [--cell acmira__srampuf_1 --pex file]
Prints PASS/FAIL store/offset/<cell>/<corner>/<sign> lines.
"""
import argparse
import os
import subprocess
import sys
sys.dont_write_bytecode = True
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import benchlib as B  # noqa: E402

# offsets: small against the cell's own currents (srampuf and trng latch
# currents are ~100 uA; cspuf feet about 6 uA at the MC bias)
IOFF = {'acmira__srampuf_1': 1e-6, 'acmira__srampuf_2': 1e-6, 'acmira__trng_1': 2e-6, 'acmira__cspuf_1': 300e-9}
# cspuf bank bias, as in mc.py: diode nfet W 0.42 L DIODE_L fed by IREF
IREF = 1e-6
DIODE_L = 4.0
TSTOP = {'acmira__srampuf_1': 6e-9, 'acmira__srampuf_2': 6e-9, 'acmira__trng_1': 6e-9, 'acmira__cspuf_1': 22e-9}
CELLS = ['acmira__srampuf_1', 'acmira__srampuf_2', 'acmira__trng_1', 'acmira__cspuf_1']


def deck(corner, pexs, tstop):
    L = ['* store offset bench %s' % corner, '.lib %s %s' % (B.LIB, corner), '.option temp=25 rshunt=1e12', B.BENCH_OPTIONS,
         'VP vpwr 0 %g' % B.VDD, 'Vsg sg 0 1']
    subs = {}
    for cell, pex in pexs.items():
        txt, ports = B.tb_subckt(pex, cell)
        subs[cell] = ports
        L.append(txt)
    for cell, ports in subs.items():
        k = cell.split('__')[1]              # node names: one set a cell
        kind = k.split('_')[0]
        q, qb = 'q_' + k, 'qb_' + k
        conn = {'VPWR': 'vp_' + k, 'VGND': '0', 'VPB': 'vp_' + k, 'VNB': '0', 'Q': q, 'QB': qb, 'Y': 'y_' + k}
        L.append('Vp_%s vp_%s 0 %g' % (k, k, B.VDD))
        if kind == 'srampuf':
            conn['VSW'] = 'vsw'
            conn['CLR'] = 'clr'
            if 'Vsw vsw' not in '\n'.join(L):   # one VSW and CLR for both srampuf cells
                L.append('Vsw vsw 0 PWL(0 0 1n 0 2n %g)' % B.VDD)
                # CLR high while VSW is off, released as the ramp starts
                L.append('Vclr clr 0 PWL(0 %g 0.95n %g 1n 0)' % (B.VDD, B.VDD))
            en = 'v(vsw)/%g' % B.VDD
        else:
            pin = 'CLK' if kind == 'trng' else 'EN'
            conn[pin] = 'clk_' + k
            L.append('Vclk_%s clk_%s 0 PWL(0 0 2n 0 2.05n %g)' % (k, k, B.VDD))
            en = '1'
            if kind == 'cspuf':
                conn['VBN'] = 'vbn'
                L.append('Iref vp_%s vbn %g' % (k, IREF))
                L.append('XMbias vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=%g' % DIODE_L)
        L.append(B.inst(k, cell, ports, conn))
        io = IOFF[cell]
        L.append('Bip_%s %s 0 I=%g*max(v(sg),0)*%s' % (k, q, io, en))
        L.append('Bin_%s %s 0 I=%g*max(-v(sg),0)*%s' % (k, qb, io, en))
    L += ['.control', 'set wr_singlescale', 'set wr_vecnames']
    for sgn, val in (('p', 1), ('m', -1)):
        L.append('alter Vsg dc=%d' % val)
        L.append('tran 5p %g' % tstop)
        vecs = ' '.join('v(y_%s) v(q_%s) v(qb_%s)' % ((c.split('__')[1],) * 3) for c in subs)
        L.append('wrdata off_%s.txt %s v(vbn)' % (sgn, vecs) if 'acmira__cspuf_1' in subs else 'wrdata off_%s.txt %s' % (sgn, vecs))
    L += ['quit', '.endc', '.end']
    return '\n'.join(L) + '\n'


def read(path, tstop):
    """wrdata columns; the transient must reach tstop (benchlib.read_wrdata)."""
    return B.read_wrdata(path, stop=tstop)


def verilog_y(cell, force, rundir):
    """Y of the Verilog model with the forced preference (1: Q loses)."""
    src = os.path.join(B.REPO, 'tests', 'cases', 'store', 'store_models.v')
    tb = os.path.join(rundir, 'tb_%s_%d.v' % (cell, force))
    k = cell.split('__')[1].split('_')[0]
    if k == 'srampuf':
        stim = 'vsw = 0; #10 vsw = 1; #10 $display("Y=%b", y); $finish;'
        inst = '%s #(.FORCE(%d)) dut(.CLR(1\'b0), .Y(y), .VSW(vsw), .VPWR(1\'b1), .VGND(1\'b0), .VPB(1\'b1), .VNB(1\'b0));' % (cell, force)
        decl = 'reg vsw; wire y;'
    else:
        pin = 'CLK' if k == 'trng' else 'EN'
        stim = 'c = 0; #10 c = 1; #10 $display("Y=%b", y); $finish;'
        extra = '.VBN(1\'b0), ' if k == 'cspuf' else ''
        inst = '%s #(.FORCE(%d)) dut(.Y(y), .%s(c), %s.VPWR(1\'b1), .VGND(1\'b0), .VPB(1\'b1), .VNB(1\'b0));' % (cell, force, pin, extra)
        decl = 'reg c; wire y;'
    with open(tb, 'w') as f:
        f.write('`timescale 1ns/1ps\nmodule tb; %s\n%s\ninitial begin %s end\nendmodule\n' % (decl, inst, stim))
    exe = tb[:-2] + '.vvp'
    subprocess.run(['iverilog', '-g2012', '-o', exe, tb, src], check=True, capture_output=True, text=True)
    out = subprocess.run(['vvp', '-n', exe], capture_output=True, text=True).stdout
    for line in out.splitlines():
        if line.startswith('Y='):
            return line[2:]
    return '?'


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument('--out', default=os.path.join(B.REPO, 'build', 'store', 'offset'))
    ap.add_argument('--pex', action='append', default=[], help='cell=path: use this netlist for cell')
    ap.add_argument('--cells', nargs='*', default=CELLS)
    ap.add_argument('--corners', nargs='*', default=['tt', 'ss'])
    ap.add_argument('--tag', default='offset')
    a = ap.parse_args()
    pexs = {c: B.pex_path(c) for c in a.cells if not any(p.startswith(c + '=') for p in a.pex)}
    for p in a.pex:
        c, f = p.split('=', 1)
        pexs[c] = f
    tstop = max(TSTOP[c] for c in pexs)
    os.makedirs(a.out, exist_ok=True)
    vy = {(c, f): verilog_y(c, f, a.out) for c in pexs for f in (0, 1)}
    fails = 0
    for corner in a.corners:
        rd = os.path.join(a.out, corner)
        try:
            log, dt = B.run_ngspice(rd, 'offset', deck(corner, pexs, tstop))
        except B.NgspiceError as e:
            print('FAIL store/%s/%s/run: ngspice: %s' % (a.tag, corner, e))
            fails += 1
            continue
        for sgn, force, want in (('p', 1, 1), ('m', 0, 0)):
            d = read(os.path.join(rd, 'off_%s.txt' % sgn), tstop)
            for c in pexs:
                k = c.split('__')[1]
                name = 'store/%s/%s/%s/%s' % (a.tag, c, corner, 'plus' if sgn == 'p' else 'minus')
                y = d['v(y_%s)' % k][-1]
                q, qb = d['v(q_%s)' % k][-1], d['v(qb_%s)' % k][-1]
                valid = y < 0.1 * B.VDD or y > 0.9 * B.VDD
                ys = 1 if y > B.VDD / 2 else 0
                ver = vy[(c, force)]
                info = 'Y=%.3f V (Q=%.2f QB=%.2f), Verilog Y=%s, want %d' % (y, q, qb, ver, want)
                if not valid:
                    print('FAIL %s: Y not a valid level: %s' % (name, info)); fails += 1
                elif ys != want:
                    print('FAIL %s: offset did not force the response: %s' % (name, info)); fails += 1
                elif ver != str(ys):
                    print('FAIL %s: SPICE and Verilog disagree: %s' % (name, info)); fails += 1
                else:
                    print('PASS %s: %s' % (name, info))
        if 'acmira__cspuf_1' in pexs and os.path.isfile(os.path.join(rd, 'off_p.txt')):
            print('  note: %s VBN = %.3f V at IREF %g A; ngspice %.1f s' % (corner, read(os.path.join(rd, 'off_p.txt'), tstop)['v(vbn)'][-1], IREF, dt))
        else:
            print('  note: %s ngspice %.1f s' % (corner, dt))
    return 1 if fails else 0


if __name__ == '__main__':
    sys.exit(B.guard('store/offset/run', main))
