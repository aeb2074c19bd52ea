# Projection case with its hand calculation
#
# CPU s per run: ac (66 - 6) / 2 = 30, ac_clocked (126 - 6) / 2 = 60, cmfb (86 - 6) / 2 = 40, switches 5 (no runs)
# Fixed steps 3 + 3 + 6 = 12 min; build 6 s = 0.1 min; DRC, LVS and extraction 6 s of wall = 0.1 min
# Benches on two cores: ac 30 x 30 s = 15 CPU min -> 7.5; ac_clocked 5 x 60 s = 5 -> 2.5; cmfb 30 x 40 s = 20 -> 10;
#   loopgain, mdac, swing 30 x 20 s = 10 -> 5 each; offset 40 x 3 s = 2 -> 1; together 36 min
# Faults on one core each: cmfb_sense_inverted 6 + 6 + 30 x 40 = 1212 s; input_pair_quarter_width and
#   miller_cap_tenth 6 + 6 + 30 x 20 = 612 s; compensation_node_short 3 + 6 = 9 s; guard_ring_deleted 3 + 20 = 23 s
#   In order on the first free core: 1212 | 612, 1224 | 1221 | 1244, so they end at 1244 s = 20.7333 min,
#   against 2468 / 2 = 1234 s evenly: 10 s more
# Total 12 + 0.1 + 0.1 + 36 + 20.7333 = 68.9333 min

total_min = 68.9333333
faults_min = 20.7333333
uneven_min = 0.1666667
ac_min = 7.5
cmfb_fault_cpu_s = 1212.0

[figures]
"extraction.cpu_s" = 6.0
"extraction.wall_s" = 5.0
"checks.cpu_s" = 12.0
"checks.wall_s" = 6.0
"build.netlist_cpu_s" = 3.0
"build.gds_cpu_s" = 3.0
"ac.call_cpu_s" = 66.0
"ac.wall_s" = 36.0
"ac.runs" = 2.0
"ac_clocked.call_cpu_s" = 126.0
"ac_clocked.wall_s" = 68.0
"ac_clocked.runs" = 2.0
"cmfb.call_cpu_s" = 86.0
"cmfb.wall_s" = 48.0
"cmfb.runs" = 2.0
"switches.call_cpu_s" = 16.0
"switches.wall_s" = 11.0
"switches.runs" = 2.0

[counts]
ac = 30
ac_clocked = 5
switches = 0
cmfb = 30
loopgain = 30
mdac = 30
swing = 30
offset = 40

[rows]
cm_error = ["cmfb", 30]
settling = ["mdac", 30]
phase_margin = ["loopgain", 30]

[budgets]
loopgain = 20
mdac = 20
swing = 20
offset = 3
