# Benchmark: sizing loop (`make bench-size`)

ct_csinv_x1 from its defaults (wn=0.5, wp=0.8, wns=0.5, wps=0.8, l=0.13, ls=0.13) to 300p +-5 % at typ, --maxevals 32, cold cache; every evaluation is the full chain (netlist, layout, kit DRC between taps, kit LVS in context, kpex 2.5D, ngspice typ + slow).

Machine: Intel(R) Xeon(R) Processor, 8 cores in the affinity mask; load average at the end 4.3 / 7.8 / 10.5 (other work on the machine slows these numbers).

| run | cores | evaluations | wall time | evaluations/min | target met | delay (ps) |
|---|---:|---:|---:|---:|---|---:|
| all_cores | 8 | 32 | 1.9 min | 17.09 | yes | 302.5 |
| taskset_0_1 | 2 | 32 | 6.9 min | 4.64 | yes | 302.5 |

Goal: <= 10 min on 2 cores: met (6.9 min).
