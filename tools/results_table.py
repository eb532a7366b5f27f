"""Writes the datasheet's results table from a signoff report, and its table
of the model against the transistors from the model bench's records beside
the report.

usage: python3 tools/results_table.py build/signoff/ldd/report.json > tables.rst
"""
import json
import os
import re
import sys

rep = json.load(open(sys.argv[1]))
items = {it['name']: it['text'] for it in rep['checks']['spec']['items']}
# worst figure, its unit, the limit, its corner and the range over corners
def worst(name):
    t = items[name]
    m = re.match(r"(\S+) (.*?) \((.*?)\) at (.*?)(;|$)", t)
    val, unit, lim, where = m.group(1), m.group(2), m.group(3), m.group(4)
    rng = ''
    m2 = re.search(r"(\d+) values from (\S+) to (\S+?)(,|$)", t)
    if m2: rng = f"{m2.group(2)} to {m2.group(3)}"
    return val, unit, lim, where, rng
# row, what it measures, what was simulated
rows = [
 ("function_tt","PRBS7 bit errors at tt","extracted core"),
 ("function","PRBS7 bit errors","extracted core"),
 ("imod_max_code","modulation current at MOD 31 (mApp)","extracted core"),
 ("dj_prbs7","PRBS7 deterministic jitter (ps pp; stretch row at most 30)","extracted core"),
 ("rise_20_80","20-80% rise of the laser-die current, slowest of every edge (ps)","extracted core"),
 ("fall_20_80","20-80% fall of the laser-die current, slowest of every edge (ps)","extracted core"),
 ("fullscale_error_mc","full-scale error, mean +/- 3 sigma of 30 samples (%)","extracted core"),
 ("replica_ratio","replica against modulation/100, worst of MOD 1 to 31 (%)","extracted core"),
 ("core_power","core power, PRBS7, every code at maximum (mW)","extracted core"),
 ("eye_prbs15_model","PRBS15 eye height against the modulation (%)","model"),
 ("model_dj_agreement","model PRBS7 jitter against the transistors' (ps)","model and extracted core"),
 ("logic_bench","test register testbench mismatches","RTL, Icarus"),
 ("logic_reset","unknown outputs after reset","RTL, Icarus"),
 ("flow_violations","DRC, antenna and unrouted nets after the flow","routed, sky130hd"),
 ("flow_setup_slack","worst setup slack, slow and fast, 5% derate (ns)","routed, sky130hd"),
 ("flow_hold_slack","worst hold slack, slow and fast, 5% derate (ns)","routed, sky130hd"),
 ("ring_overshoot","overshoot at the process's codes (% of modulation)","extracted core"),
 ("ring_pulse_gain","overshoot with PE_OFF less at the codes (points)","extracted core"),
 ("ring_dly_best","overshoot at DLY less the lowest of DLY - 1, DLY, DLY + 1 (points)","extracted core"),
 ("ring_dly_inside","the process's DLY code","extracted core"),
 ("ring_pea_on","the process's PEA code","extracted core"),
 ("ring_pad_min","laser pad minimum (V)","extracted core"),
 ("ring_pulse_thin_oxide","pulse pairs, largest terminal voltage (V)","extracted core"),
 ("ring_sag","stack current sag through the dip (%)","extracted core"),
 ("bias_tail","switch tail at MOD 31, low bound (V)","extracted core"),
 ("bias_tail_high","switch tail at MOD 31, high bound (V)","extracted core"),
 ("bias_cascode_margin","cascode Vds less Vdsat (V)","extracted core"),
 ("bias_switch_margin","switch Vds less Vdsat (V)","extracted core"),
 ("bias_bit_margin_edge","DAC bits' Vds less Vdsat in the crossing (V)","extracted core"),
 ("bias_switch_headroom","switch drain above the tail (V)","extracted core"),
 ("bias_off_margin","off switch device under threshold (V)","extracted core"),
 ("bias_thin_oxide","switch pair, largest terminal voltage (V)","extracted core"),
 ("delay_span","span of D's start over DLY (ps)","extracted core"),
 ("delay_step","largest step of D's start (ps)","extracted core"),
 ("delay_monotonic","smallest step of D's start (ps)","extracted core"),
 ("delay_width_low","DD - D, shortest (ps)","extracted core"),
 ("delay_width_high","DD - D, longest (ps)","extracted core"),
 ("codestep_bias","VBN after MOD 15 to 16 (%)","extracted core"),
 ("codestep_settle","settling after MOD 15 to 16, each data bit to 2% of 16 mA (ns)","extracted core"),
 ("codestep_up_settle","settling after MOD 0 to 31, data held, to 2% of the final die current (ns)","extracted core"),
 ("codestep_down_settle","settling after MOD 31 to 0, data held, to 2% of the final die current (ns)","extracted core"),
 ("power_mod0","core power at MOD 0 (mW)","extracted core"),
 ("force_high","forced high against the held level (% of modulation)","extracted core"),
 ("force_low","forced low against the held level (% of modulation)","extracted core"),
 ("force_feedthrough","feedthrough while forced (% of modulation)","extracted core"),
 ("cosim_force_high","forced high through the register (% of modulation)","extracted core, register in d_cosim"),
 ("cosim_force_low","forced low through the register (% of modulation)","extracted core, register in d_cosim"),
 ("cosim_force_feedthrough","feedthrough, forced through the register (%)","extracted core, register in d_cosim"),
 ("cosim_pulse_gain","PE_OFF through the register, overshoot change (points)","extracted core, register in d_cosim"),
 ("cosim_replica","ATEST with REP_EN through the register (%)","extracted core, register in d_cosim"),
 ("cosim_replica_off","ATEST with REP_EN low (uA)","extracted core, register in d_cosim"),
 ("jitter_mismatch","short-pattern jitter, each of 10 mismatch samples (ps)","extracted core"),
 ("replica_mismatch","replica error, each of 30 mismatch samples (%)","extracted core"),
]
table = []
table.append(".. list-table::\n   :header-rows: 1\n   :widths: 34 14 12 20 20\n")
table.append("   * - row\n     - limit\n     - worst\n     - where (range over the corners)\n     - simulated as")
for name, desc, basis in rows:
    val, unit, lim, where, rng = worst(name)
    w = where + (f" ({rng})" if rng and rng.split(' to ')[0]!=rng.split(' to ')[1] else "")
    table.append(f"   * - {desc} ({name})\n     - {lim}\n     - {val}\n     - {w}\n     - {basis}")
print("\n".join(table))

# the model against the transistors at each corner, from the model bench's
# records beside the report
folder = os.path.join(os.path.dirname(sys.argv[1]), "spec", "model")
names = ["eye15_pct", "dj_ps", "dj_transistor_ps", "dj_gap_ps", "rise_ps",
         "rise_transistor", "fall_ps", "fall_transistor", "eye15_cpu_s"]
table = [".. list-table::\n   :header-rows: 1\n",
         "   * - corner\n     - PRBS15 eye (%)\n     - PRBS7 jitter, model (ps)\n"
         "     - PRBS7 jitter, transistors (ps)\n     - gap (ps)\n"
         "     - rise, model and transistors (ps)\n     - fall, model and transistors (ps)\n"
         "     - PRBS15 CPU (s)"]
for corner in ["tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot"]:
    text = open(os.path.join(folder, corner, "command.log")).read()
    value = {}
    for name in names:
        found = re.search(r"^%s = (\S+)$" % name, text, re.M)
        if not found:
            sys.exit("%s: no %s" % (corner, name))
        value[name] = found.group(1)
    table.append("   * - %s\n     - %s\n     - %s\n     - %s\n     - %s\n     - %s, %s\n     - %s, %s\n     - %s" % (
        corner, value["eye15_pct"], value["dj_ps"], value["dj_transistor_ps"], value["dj_gap_ps"],
        value["rise_ps"], value["rise_transistor"], value["fall_ps"], value["fall_transistor"],
        value["eye15_cpu_s"]))
print()
print("\n".join(table))
