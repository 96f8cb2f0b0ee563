#!/usr/bin/env python3
"""Writes the cases of tests/test_power_logic.tcl (power_logic_*.txt, in this folder).

A count of 27 periods (4 wake, 6 + 10 + 4 counting, 3 finishing; EN at 1250 ns, BUSY's fall at
28000 ns) and a count deck's log of 10 periods (4 + 1 + 2 + 3 pC of wake, 0.9 pC for the first two
counting clocks, then 0.5 pC), each with the faults that the tests expect to fail.
    python3 tests/cases/make_power_logic_cases.py
"""
import os

here = os.path.dirname(os.path.abspath(__file__))


def write(name, lines):
    with open(os.path.join(here, name), "w") as f:
        f.write("\n".join(lines) + "\n")


counts = ["class 1 = 1 reset 1", "class 2 = 1 reset 0", "class 3 = 1 reset 0", "class 4 = 3 reset 0",
          "count wake = 4", "count reset = 1", "count settle = 6", "count trial = 10", "count check = 4",
          "count finish = 3", "count total = 27", "count seq_edges = 7", "count search_edges = 21",
          "time en = 1250", "time por = 2250", "time aon = 4000", "time busy_rise = 3000",
          "time busy_fall = 28000", "code n0 = 11", "code v0 = 1", "count_done"]
write("power_logic_counts_ok.txt", counts)
write("power_logic_counts_sum.txt", [l.replace("count finish = 3", "count finish = 4") for l in counts])
write("power_logic_counts_unfinished.txt", [l for l in counts if l != "count_done"])
write("power_logic_counts_garbled.txt", [l.replace("count trial = 10", "count trial = ten") for l in counts])
write("power_logic_counts_noclass.txt", [l for l in counts if not l.startswith("class 3 ")])

q = {1: 4e-12, 2: 1e-12, 3: 2e-12, 4: 3e-12, 5: 0.9e-12, 6: 0.9e-12, 7: 0.5e-12, 8: 0.5e-12, 9: 0.5e-12, 10: 0.5e-12}
log = ["", "Circuit: * power_logic (count): a case of tests/test_power_logic.tcl", "No. of Data Rows : 1000"]
for k, v in q.items():
    start = 1.25e-6 + (k - 1) * 1e-6
    log.append("qp%d                 =  %.5e from=  %.5e to=  %.5e" % (k, v, start, start + 1e-6))
    log.append("q_period %d = %.6G" % (k, v))
log += ["ta                  =  3.99900e-06", "t_aon = 3.999E-06", "t_busy_rise = 3.0001E-06",
        "il                  =  2.00000e-09 from=  1.32500e-05 to=  1.42400e-05", "ileak = 2E-09",
        "Total analysis time (seconds) = 12.5"]
write("power_logic_log_ok.txt", log)
write("power_logic_log_garbled.txt", [l.replace("q_period 8 = 5E-13", "q_period 8 = 5E-13x") for l in log])
write("power_logic_log_clipped.txt", [l.replace("to=  1.12500e-05", "to=  1.10000e-05") if l.startswith("qp10 ") else l
                                      for l in log])
write("power_logic_log_aborted.txt", log[:8] + [
    'doAnalyses: TRAN:  Timestep too small; time = 4.5e-06, timestep = 1e-20: trouble with node "xseq._037_"',
    "tran simulation(s) aborted"] + log[8:])
write("power_logic_log_missing.txt", [l for l in log if not l.startswith("q_period 9 ")])
write("power_logic_log_pwl.txt", log[:3] + ["Warning : voltage source vclk has non-increasing PWL time points."] + log[3:])
