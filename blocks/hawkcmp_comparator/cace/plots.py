#!/usr/bin/env python3
"""Datasheet plots from a run: DC transfer and delay waveform (tt, 1.8 V, 27 C), Monte Carlo histogram.
usage: plots.py SIMDIR RESULTS OUTDIR"""
import glob, os, re, sys
import matplotlib
matplotlib.use('Agg')
import matplotlib.pyplot as plt

simdir, results, out = sys.argv[1:4]
os.makedirs(out, exist_ok=True)

def typical(bench):
    t = open(bench).read()
    return (re.search(r'^\.lib .* tt$', t, re.M) and re.search(r'^Vvdd vdd 0 1\.8$', t, re.M)
            and re.search(r'^\.option TEMP=27$', t, re.M))

def columns(path):
    rows = [list(map(float, l.split())) for l in open(path) if l.strip()]
    return list(zip(*rows))

made = []
# DC transfer: every I2 of the trip row at tt
fig, ax = plt.subplots(figsize=(5, 3.2))
for d in sorted(glob.glob(os.path.join(simdir, 'transfer_[0-9]*'))):
    f = os.path.join(d, 'transfer.txt')
    if not (os.path.exists(f) and typical(os.path.join(d, 'bench.spice'))):
        continue
    # I2 is the reference sink of the i2 driver (pmirror_drv) in the v2 benches
    i2 = re.search(r'^Ir2 ir2 vss (\S+)', open(os.path.join(d, 'bench.spice')).read(), re.M).group(1)
    c = columns(f)  # time, out, time, I1 of a slow ramp
    ax.plot([x * 1e6 for x in c[3]], c[1], label='I2 = %.3g uA' % (float(i2) * 1e6))
if ax.lines:
    ax.set_xlabel('I1 (uA)'); ax.set_ylabel('out (V)'); ax.set_title('DC transfer, tt 1.8 V 27 C')
    ax.legend(fontsize=7); ax.grid(alpha=.3); fig.tight_layout()
    fig.savefig(os.path.join(out, 'dc_transfer.png'), dpi=90); made.append('dc_transfer.png')
plt.close(fig)

# delay waveform
for d in sorted(glob.glob(os.path.join(simdir, 'tpd_[0-9]*'))):
    f = os.path.join(d, 'wave.txt')
    if os.path.exists(f) and typical(os.path.join(d, 'bench.spice')):
        c = columns(f)
        fig, ax = plt.subplots(figsize=(5, 3.2)); ax2 = ax.twinx()
        ax.plot([x * 1e9 for x in c[0]], c[1], 'b', label='out')
        ax2.plot([x * 1e9 for x in c[2]], [y * 1e6 for y in c[3]], 'r', label='I1')
        ax.set_xlabel('time (ns)'); ax.set_ylabel('out (V)', color='b'); ax2.set_ylabel('I1 (uA)', color='r')
        ax.set_title('I1 = 10 uA -/+ 0.5 uA around I2 = 10 uA, 20 fF, tt'); ax.grid(alpha=.3); fig.tight_layout()
        fig.savefig(os.path.join(out, 'delay_waveform.png'), dpi=90); made.append('delay_waveform.png')
        plt.close(fig)
        break

# Monte Carlo histogram
fig, ax = plt.subplots(figsize=(5, 3.2))
for line in open(results):
    p = line.rstrip('\n').split('\t')
    if len(p) == 3 and p[0] == 'offset' and p[2] != 'MISSING':
        corner = re.search(r'corner=(\S+)', p[1]).group(1)
        ax.hist([float(x) * 1e9 for x in p[2].split()], bins=12, alpha=.5, label=corner)
if ax.patches:
    ax.set_xlabel('offset = trip - I2 (nA), I2 = 10 uA'); ax.set_ylabel('draws'); ax.set_title('Mismatch Monte Carlo')
    ax.legend(fontsize=7); ax.grid(alpha=.3); fig.tight_layout()
    fig.savefig(os.path.join(out, 'offset_histogram.png'), dpi=90); made.append('offset_histogram.png')
plt.close(fig)
print('plots: ' + ', '.join(made))
