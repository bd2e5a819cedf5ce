# Phase buffer fit at the slowest point

The model bench fits the phase buffers at three points of the ring: its slowest, the band nearest 2.8 GHz at v_mid and its fastest. Each point's deck measured four rises of tap 0 after 2.2 ns of settling in a fixed 4.5 ns run.

## Failure

With the bank of attempt 3 (design note "Ring on the extracted layout", section "Band step") the model bench stopped at the slow corner in the CI run of that version, with "measure tap0_3 when(WHEN): out of interval" on band 0 at 0.700 V. The ring ran there with a period of 0.624 ns (1.60 GHz), and its first rise after settling came at 2.800 ns, so the fourth came at 4.673 ns, after the end of the run. With the bank before it the same fit passed at slow (model bench, run N of the README), and where its first rise fell was not read.

## Fix

Each point now runs for five of its own periods past settling, taken from the ring fit, which leaves one period spare for the phase, divider and next-phase crossings that follow the tap. The same deck with the slowest point run to 5.219 ns gave tap0_3 at 4.673 ns, and the phase, divider and next-phase rises before it (hand run of the CI's phase_buffer.sp, slow, 57 s of CPU). The fastest points now run shorter than 4.5 ns.
