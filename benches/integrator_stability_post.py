import os
import re
import subprocess
import sys

sys.path.insert(0, os.environ.get('ROOT', os.getcwd()))

import numpy as np  # noqa: E402

from benches.spiceinit import write_spiceinit  # noqa: E402
from measure import stability  # noqa: E402


# The deck that signoff ran is run again with the OTA opened at two places.
# The differential loop is broken at the input pair's gates. The common-mode
# loop is broken at the outputs, between the second stage (drains and Miller
# capacitor) and everything the output drives, because a break at the CMFB
# gate alone leaves the integrator's own common-mode path closed and the
# opened circuit then has right-half-plane poles. Each break gets a series
# voltage and a shunt current injection of zero DC value, so the operating
# point stays the deck's own. Ports are read through unloaded copies
# (Esense), because a port has no name inside the instance.
PROBES = """* LOOP PROBES
Vbreak_p vip_g vip dc 0 ac {loop_dm_v}
Vbreak_n vin_g vin dc 0 ac {loop_dm_v} 180
Ibreak_p 0 vip_g dc 0 ac {loop_dm_i}
Ibreak_n 0 vin_g dc 0 ac {loop_dm_i} 180
Vbreak_cp vop vop_d dc 0 ac {loop_cm_v}
Vbreak_cn von von_d dc 0 ac {loop_cm_v}
Ibreak_cp 0 vop dc 0 ac {loop_cm_i}
Ibreak_cn 0 von dc 0 ac {loop_cm_i}
Esense_ip vip_s 0 vip 0 1
Esense_in vin_s 0 vin 0 1
Esense_op vop_s 0 vop 0 1
Esense_on von_s 0 von 0 1
"""

CONTROL = """.control
set wr_singlescale
set wr_vecnames
option numdgt=10

alterparam loop_dm_v=1
reset
ac dec 100 1 10g
let vx = v({p}.vip_g) - v({p}.vin_g)
let tv_re = real(-(v({p}.vip_s) - v({p}.vin_s)) / vx)
let tv_im = imag(-(v({p}.vip_s) - v({p}.vin_s)) / vx)
let ota_re = real((v({p}.vop_s) - v({p}.von_s)) / vx)
let ota_im = imag((v({p}.vop_s) - v({p}.von_s)) / vx)
wrdata dm_voltage.txt tv_re tv_im ota_re ota_im

alterparam loop_dm_v=0
alterparam loop_dm_i=1
reset
ac dec 100 1 10g
let iy = i(v.{p}.vbreak_p) - i(v.{p}.vbreak_n)
let ix = 2 - iy
let ti_re = real(iy / ix)
let ti_im = imag(iy / ix)
wrdata dm_current.txt ti_re ti_im

alterparam loop_dm_i=0
alterparam loop_cm_v=1
reset
ac dec 100 1 10g
let vx = v({p}.vop_s) + v({p}.von_s)
let tv_re = real(-(v({p}.vop_d) + v({p}.von_d)) / vx)
let tv_im = imag(-(v({p}.vop_d) + v({p}.von_d)) / vx)
wrdata cm_voltage.txt tv_re tv_im

alterparam loop_cm_v=0
alterparam loop_cm_i=1
reset
ac dec 100 1 10g
let iy = i(v.{p}.vbreak_cp) + i(v.{p}.vbreak_cn)
let ix = 2 - iy
let ti_re = real(iy / ix)
let ti_im = imag(iy / ix)
wrdata cm_current.txt ti_re ti_im
quit
.endc
"""


def fail(message):
    print(message, file=sys.stderr)
    sys.exit(1)


def find_subckt(folder, deck_lines, cell):
    """The file (the deck or one of its relative includes) that defines the cell."""
    candidates = [os.path.join(folder, 'run.sp')]
    for line in deck_lines:
        match = re.match(r'\s*\.include\s+"?([^"\s]+)"?', line, re.I)
        if match and not os.path.isabs(match.group(1)):
            candidates.append(os.path.join(folder, match.group(1)))
    for path in candidates:
        with open(path) as handle:
            text = handle.read()
        if re.search(rf'^\.subckt\s+{cell}\s', text, re.I | re.M):
            return path, text
    fail(f'no .subckt {cell} in the deck or its includes')


def open_loops(text, cell):
    """Move the pair gates and the second-stage outputs to their own nets and add the probes."""
    out, inside = [], False
    opened = {'vip': 0, 'vin': 0, 'vop': 0, 'von': 0}
    for line in text.splitlines():
        tokens = line.split()
        if tokens and tokens[0].lower() == '.subckt' and len(tokens) > 1 and tokens[1] == cell:
            inside = True
        elif inside and tokens and tokens[0].lower().startswith('.ends'):
            out.append(PROBES.rstrip())
            inside = False
        elif inside and tokens and tokens[0][0] in 'xX':
            mos = len(tokens) > 5 and tokens[5].startswith('sg13_lv_')
            if mos and tokens[2] in ('vip', 'vin'):
                opened[tokens[2]] += 1
                tokens[2] += '_g'
            elif 'cms' not in tokens:
                # second-stage drains and Miller capacitors, not the CM sense;
                # an extracted finger may have its drain on either side
                for k, net in enumerate(tokens[1:5 if mos else 3], start=1):
                    if net in ('vop', 'von') and (not mos or k in (1, 3)):
                        opened[net] += 1
                        tokens[k] = net + '_d'
            line = ' '.join(tokens)
        out.append(line)
    # The schematic has one device of each kind, an extraction one a finger,
    # the same on both sides.
    if opened['vip'] < 1 or opened['vop'] < 3 or opened['vip'] != opened['vin'] or opened['vop'] != opened['von']:
        fail(f'unexpected devices on the break nets of {cell}: {opened}')
    return '\n'.join(out) + '\n'


def gain_bandwidth(frequency, gain, at=1e6):
    """Gain times frequency at 1 MHz, inside the one-pole region of either OTA.

    The nulling resistor gives the loaded gain a floor near gm1 Rz, so the
    unity-gain frequency itself is not a usable model parameter.
    """
    magnitude = np.interp(np.log(at), np.log(frequency), np.abs(gain))
    return float(magnitude * at)


def main():
    if len(sys.argv) != 3:
        fail('usage: integrator_stability_post.py OTA_CELL INSTANCE_PATH')
    cell, path = sys.argv[1], sys.argv[2].lower()
    folder = os.environ['SIGNOFF_DIR']
    work = os.path.join(folder, 'loop')
    os.makedirs(work, exist_ok=True)

    with open(os.path.join(folder, 'run.sp')) as handle:
        deck = handle.read().splitlines()
    source, text = find_subckt(folder, deck, cell)
    if source.endswith('run.sp'):
        fail('the OTA must come from the cell netlist, not the deck')
    probed = os.path.join(work, 'cells_probed.spice')
    with open(probed, 'w') as handle:
        handle.write(open_loops(text, cell))

    # DECK WITH PROBES
    lines, in_control = [], False
    for line in deck:
        low = line.strip().lower()
        if low.startswith('.control'):
            in_control = True
            continue
        if in_control:
            in_control = not low.startswith('.endc')
            continue
        if low.startswith('.end') and not low.startswith('.ends') and not low.startswith('.endl'):
            continue
        match = re.match(r'\s*\.include\s+"?([^"\s]+)"?', line, re.I)
        if match and os.path.join(folder, match.group(1)) == source:
            line = f'.include {probed}'
        lines.append(line)
    lines.append('.param loop_dm_v=0 loop_dm_i=0 loop_cm_v=0 loop_cm_i=0')
    lines.append(CONTROL.replace('{p}', path))
    lines.append('.end')
    with open(os.path.join(work, 'loop.sp'), 'w') as handle:
        handle.write('\n'.join(lines) + '\n')
    write_spiceinit(work)

    for name in ['dm_voltage.txt', 'dm_current.txt', 'cm_voltage.txt', 'cm_current.txt']:
        if os.path.exists(os.path.join(work, name)):
            os.remove(os.path.join(work, name))
    with open(os.path.join(work, 'loop.log'), 'w') as log:
        run = subprocess.run(['ngspice', '-b', 'loop.sp'], cwd=work, stdout=log, stderr=subprocess.STDOUT)
    with open(os.path.join(work, 'loop.log')) as handle:
        log_text = handle.read()
    if run.returncode != 0 or re.search(r'^\s*error', log_text, re.I | re.M):
        fail(f'loop-gain run failed, see {work}/loop.log')

    # FIGURES
    table = lambda name, cols: stability.read_table(os.path.join(work, name), cols)  # noqa: E731
    dm_v = table('dm_voltage.txt', ['frequency', 'tv_re', 'tv_im', 'ota_re', 'ota_im'])
    dm_i = table('dm_current.txt', ['frequency', 'ti_re', 'ti_im'])
    cm_v = table('cm_voltage.txt', ['frequency', 'tv_re', 'tv_im'])
    cm_i = table('cm_current.txt', ['frequency', 'ti_re', 'ti_im'])
    frequency = dm_v['frequency']
    for other in (dm_i, cm_v, cm_i):
        if not np.allclose(other['frequency'], frequency):
            fail('the four AC runs disagree on frequency')

    loop_dm = stability.middlebrook(dm_v['tv_re'] + 1j * dm_v['tv_im'], dm_i['ti_re'] + 1j * dm_i['ti_im'])
    loop_cm = stability.middlebrook(cm_v['tv_re'] + 1j * cm_v['tv_im'], cm_i['ti_re'] + 1j * cm_i['ti_im'])
    ota = dm_v['ota_re'] + 1j * dm_v['ota_im']

    figures = {
        'phase_margin_deg': stability.phase_margin(frequency, loop_dm),
        'crossover_mhz': stability.crossover(frequency, loop_dm) / 1e6,
        'cmfb_phase_margin_deg': stability.phase_margin(frequency, loop_cm),
        'cmfb_crossover_mhz': stability.crossover(frequency, loop_cm) / 1e6,
        'ota_dc_gain_db': 20 * np.log10(np.abs(ota[0])),
        'ota_gbw_mhz': gain_bandwidth(frequency, ota) / 1e6,
    }
    for name, value in figures.items():
        print(f'{name} = {value:.4g}')


if __name__ == '__main__':
    main()
