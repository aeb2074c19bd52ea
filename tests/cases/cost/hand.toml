# Projection case with its hand calculation
#
# CPU s per run: ac (66 - 6) / 2 = 30, ac_clocked (126 - 6) / 2 = 60, cmfb (86 - 6) / 2 = 40, loopgain (46 - 6) / 2 = 20,
#   mdac (56 - 6) / 2 = 25, switches 5 (no runs)
# Benches still to come as their stand-ins: swing and offset as ac (30 s)
# Fixed steps 3 + 3 + 6 = 12 min; build 6 s = 0.1 min; DRC, LVS and extraction 6 s of wall = 0.1 min
# Benches on two cores: ac 30 x 30 s = 15 CPU min -> 7.5; ac_clocked 5 x 60 s = 5 -> 2.5; cmfb 30 x 40 s = 20 -> 10;
#   loopgain 30 x 20 s = 10 -> 5; mdac 30 x 25 s = 12.5 -> 6.25; swing 30 x 30 s -> 7.5; offset 40 x 30 s -> 10;
#   together 48.75 min
# Faults, five copies on one core each, in order on the first free core:
#   input_pair_quarter_width 6 + 6 + 30 x 25 = 762 s (core 1), cmfb_sense_inverted 6 + 6 + 30 x 40 = 1212 s (core 2),
#   miller_cap_tenth 6 + 6 + 30 x 20 = 612 s (core 1, to 1374), compensation_node_short 3 + 6 = 9 s (core 2, to 1221),
#   guard_ring_deleted 3 + 20 = 23 s (core 2, to 1244); the fault phase ends with core 1 at 1374 s = 22.9 min
# Total 12 + 0.1 + 0.1 + 48.75 + 22.9 = 83.85 min

total_min = 83.85
faults_min = 22.9
benches_min = 48.75
ac_min = 7.5
fault_cores = [1, 2, 1, 2, 2]
fault_ends_s = [762.0, 1212.0, 1374.0, 1221.0, 1244.0]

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
"loopgain.call_cpu_s" = 46.0
"loopgain.wall_s" = 26.0
"loopgain.runs" = 2.0
"mdac.call_cpu_s" = 56.0
"mdac.wall_s" = 30.0
"mdac.runs" = 2.0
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
