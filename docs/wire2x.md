# Every wire load doubled: how the eye, the return loss and the timing margin move

Every local net carries `{0.15f*wire}`; the specification's rerun sets wire = 2 (nothing analog is drawn
on ASAP7, so the doubled wire loads stand in for layout). Figures from the CI run of `.ci/run` on a
clean clone of 7862c53 (issue "corners closed"): each bench as `signoff sim signoff/eurus_span.toml BENCH
--corner C`, at wire = 1 and, by the stretch rows' `at = {wire = 2}`, at wire = 2.

| figure | corner | wire = 1 | wire = 2 | moved by | run |
|---|---|---|---|---|---|
| eye height at the sampler input, long channel | ss | 221.2 mV | 225.5 mV | +4.3 mV | `lane` |
| eye width at the sampler input, long channel | ss | 0.860 UI | 0.848 UI | −0.012 UI | `lane` |
| PRBS7 errors / bits, long channel | ss | 0 / 532 | 0 / 532 | – | `lane` |
| worst return loss, 0.1-8 GHz | tt | −13.84 dB | −13.83 dB | +0.02 dB | `rx_ac` |
| worst return loss, 0.1-8 GHz | ss | −11.36 dB | −11.35 dB | +0.01 dB | `rx_ac` |
| worst return loss, 0.1-8 GHz | ff | −14.54 dB | −14.53 dB | +0.01 dB | `rx_ac` |
| timing margin at 1e-12 (model) | tt | 0.206 UI | 0.226 UI | +0.019 UI | `model` |
| timing margin at 1e-12 (model) | ss | 0.243 UI | 0.219 UI | −0.024 UI | `model` |
| timing margin at 1e-12 (model) | ff | 0.150 UI | 0.149 UI | −0.002 UI | `model` |
| \|margin at wire = 2 − margin at wire = 1\| (signed), both in one run | tt / ss / ff | | | 0.019 (+0.019) / 0.024 (−0.024) / 0.002 (−0.002) UI | `wire2x` |

The lane at wire = 2 trains on its own (setting 6, PI 41 against setting 7, PI 42 at wire = 1 at ss),
so the eye moves with the trained codes as well as with the loads. The margin's moves are of the order
of one PI step (0.031 UI): training at each wire load lands on its own codes, and the margin is taken
at the trained phase. `wire2x` runs the model's block runs and training at both wire loads in one run
and prints the absolute difference (row `margin_wire2x_delta`, stretch; and the project's binding row
`wire2x_delta` of the same limit) with the signed value beside it (R3-1); the planted bug
`wire2x_margin_low` takes 0.05 UI off the margin at wire = 2 and must fail `wire2x_delta`. The margin
at ff with doubled wire loads, 0.149 UI, misses the stretch row's 0.15 and stands on `signoff/pending`.
