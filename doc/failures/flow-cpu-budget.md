# The flow bench takes more CPU time than its share

The plan gives the logic bench and the flow 12 CPU minutes together. In the clean-clone CI of 60d852e the `flow` bench took 44.2 CPU minutes (getrusage of its children), and the logic bench 0.12.

## Cause

The stage log of that run gives the user time of each step of the stock flow on 4 threads:

| stage | wall | user CPU |
|---|---|---|
| detailed routing | 8 min 20 s | 1739 s |
| global routing | 4 min 25 s | 449 s |
| global placement | 1 min 57 s | 256 s |
| every other stage, synthesis to final report, and the gate-level run | | about 200 s |

Detailed routing of 9,100 cells on a 456.6 µm square die takes two thirds of the time, and global routing a sixth. The die follows from the 30% core utilisation and 0.5 placement density of `flow/config.mk`. Which of the flow's settings would cut the routing time, and at what cost in slack, was not tried.

## Attempts

None is recorded yet. The open item is `bench_cpu_time` in `signoff/pending`. The clean-clone CI of 7447cf3 gave 39.5 CPU minutes for the flow bench. The whole sign-off stays within its 200 CPU minutes (166 and 161 in the two runs), and CI took 1745 s and 1669 s.
