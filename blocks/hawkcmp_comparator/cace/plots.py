#!/usr/bin/env python3
"""Datasheet plots from a run: DC transfer and delay waveform (tt, 1.8 V, 27 C), the delay at the flash thresholds
at every PVT point, Monte Carlo histogram.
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

# delay at each flash threshold (row tpd_thr: the delay bench at each I2), and its ratio to the delay at 10 uA at the
# same PVT point (the row's figure, limit 1.5), one line per PVT point, coloured by corner
pts = {}
for line in open(results):
    p = line.rstrip('\n').split('\t')
    if len(p) == 3 and p[0] == 'tpd_thr' and p[2] != 'MISSING':
        c = dict(kv.split('=') for kv in p[1].split())
        pts.setdefault((c['corner'], c['Vvdd'], c['temperature']), {})[float(c['i2'])] = float(p[2].split()[0])
if pts:
    fig, (a1, a2) = plt.subplots(1, 2, figsize=(8, 3.2))
    colour = {'tt': 'k', 'ss': 'b', 'ff': 'r', 'sf': 'g', 'fs': 'm'}
    seen = set()
    for (corner, v, t), d in sorted(pts.items()):
        xs = sorted(d)
        lab = corner if corner not in seen else None; seen.add(corner)
        a1.plot(xs, [d[x] * 1e9 for x in xs], colour.get(corner, 'c'), alpha=.5, lw=1, label=lab)
        if 10.0 in d:
            a2.plot(xs, [d[x] / d[10.0] for x in xs], colour.get(corner, 'c'), alpha=.5, lw=1)
    a2.axhline(1.5, color='r', ls='--', lw=1); a2.text(xs[-1], 1.5, ' limit 1.5', va='bottom', ha='right', fontsize=7, color='r')
    a1.set_xlabel('threshold I2 (uA)'); a1.set_ylabel('delay, worse edge (ns)'); a1.legend(fontsize=7); a1.grid(alpha=.3)
    a2.set_xlabel('threshold I2 (uA)'); a2.set_ylabel('delay / delay at 10 uA'); a2.grid(alpha=.3)
    fig.suptitle('I1 steps I2 -/+ 0.5 uA, 20 fF: %d PVT points' % len(pts), fontsize=9); fig.tight_layout()
    fig.savefig(os.path.join(out, 'delay_thresholds.png'), dpi=90); made.append('delay_thresholds.png')
    plt.close(fig)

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
