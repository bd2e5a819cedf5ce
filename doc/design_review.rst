Design review
=============

The plan was reviewed against the specification before design work started. Each finding
below was shown with a worked case, and the plan was changed to fix it. No limit of the
specification was changed. A second reading of the plan added cases C1 to C4, and a reading
of the first cut of every cell added R10 to R18, a review of the loop at every corner
added R19 to R21, a review of the signed-off loop added R22 to R27, a reading of the
plan's later sections added R28 to R32, and a run at the fast process and low supply added R33.

The last column names the test or run that covers the finding and whether it is built yet.
A pending run stands in ``signoff/pending`` until it exists.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - high
     - Calibration measured only K_vco/N while the pump's unit current moved with mobility
       and rppd, so the calibrated bandwidth reached 2.2 MHz at the slow corner and 1.03 MHz
       with 1.8 dB of peaking at the fast one.
     - v_lo and v_hi are made by a replica of the pump's unit current in an rppd matched to
       R1, so the count difference carries I_unit·R1·K_vco/N. 7-bit DAC of 1.25 µA and
       4096-cycle counts.
     - Circuit built: replica preset generator and 7-bit DAC in ``cp``. Pending: ``model``
       rows bandwidth and peaking at three corners and N = 19.2, 22.4, 25.6; the pump DAC
       fault.
   * - R2
     - high
     - Band search accepted ±2.3% and a whole band step of residue, and kept the band for
       writes within ±2%. At the slow corner and N = 19.2 the 1% step needed vctrl below the
       pump's compliance.
     - 64 bands with steps of at most 2.3%, each tuning at least ±3.5% over v_mid ± 0.44 V.
       SAR over 512 cycles, then the nearer of the two bracketing bands within ±1.4%. Window
       comparators restart band search on drift.
     - Circuit built: 6-bit band bank in ``ring``, window comparators in ``cp``. Pending:
       ``ring`` bench rows range and overlap, the slow-corner relock case in ``model``. Built:
       the ``logic`` bench's case for a comparator trip in lock (drift).
   * - R3
     - medium
     - The 32-cycle mean PFD time error carries the modulator's own accumulated phase, so a
       settled loop could read ``locked = 0``.
     - The loop bench subtracts Σ(y − α)·T_ring, taken from the co-simulated modulator's
       program word, from each PFD time error before any mean.
     - Built: ``loop`` bench, and ``tests/test_loop_metrics.py`` on a synthetic modulated
       edge train with a known answer.
   * - R4
     - medium
     - A CTRL reset value read like STATUS forced both overrides and cleared dither and
       auto-relock.
     - Every register field has a bit position and reset value.
     - Built: the ``logic`` bench's reset test, which reads every register field and fails
       on any unknown output after reset.
   * - R5
     - medium
     - An NDIV write between the two calibration counts gave a pump code of 30 for 19 and a
       2.23 MHz bandwidth.
     - NDIV writes are held during band search and calibration, and applied at loop close.
     - Built: the ``logic`` bench's cases with a write during band search and during
       calibration.
   * - R6
     - medium
     - The lock detector judged each 1024-cycle window alone, so a steady slip of up to
       2,000 ppm never set lost.
     - The detector adds up window differences: lock within ±1 for eight windows, lost
       outside ±2.
     - Built: the ``logic`` bench's slip case, which drops one divided edge in 667 (0.15%)
       and checks lost, then relock with auto_relock.
   * - R7
     - medium
     - The quantisation residue after the loop is flat up to f_ref/2, 8 to 12 ps
       peak-to-peak, not 2 ps.
     - 12 ps budgeted for it and 20 ps in all against the 30 ps limit.
     - Pending: ``model`` row deterministic_jitter. Built: the transistor loop prints its own
       ``dj_pp_ps``.
   * - R8
     - medium
     - A 15 mW CML ring reaches about −89 dBc/Hz at 1 MHz, so its random jitter share is
       about 4 ps, not 1.2 ps.
     - 4 ps for the ring and 5 ps in all budgeted at the worst corner.
     - Built: the ``noise`` bench prints the ring's share beside the hand estimate (5.13 ps
       at tt, 1.41 times it, estimate on the schematic).
   * - R9
     - medium
     - Block benches, model and a 15 to 28 minute transistor run in series took up to 38
       minutes a corner.
     - The transistor run starts at once, from the presets kept in ``tests/cases/``. At the
       calibrated gain the deck of about 1,000 devices costs about 3.3 s of CPU a nanosecond
       of closed loop with KLU and 5 ps steps (loop bench at tt, schematic), far over 30
       minutes a corner to settle, so the lock rows take the two-run form: a settling run
       with a behavioural ring and divider, then ten reference cycles on transistors from its
       lock point. The whole run stays ``make loop-whole``.
     - Built: the ``loop`` bench in the two-run form prints ``cpu_minutes`` (95 minutes of CPU
       at tt, about 45 of wall time), and CI prints each bench's time.
   * - R10
     - high
     - The ring's top band reaches 3.114 GHz at v_mid at the slow corner, so band search
       cannot accept a band for N = 25.6 there, and the extracted ring will be slower still.
     - The range rows read the range that band search can select and the loop can hold with
       its 1.7% reserve. The ring's top band must reach 3.7 GHz at v_mid at the slow corner
       before it is drawn.
     - Built: ``ring`` bench prints ``fmin_ghz`` and ``fmax_ghz`` as that range beside the
       tuning curves' own extremes, and the ring without its fixed tap capacitors reaches
       3.944 GHz at v_mid in its top band at the slow corner (schematic, 15 fF estimated tap
       wire). Built since: on the extracted ring the range that band search can select runs
       to 3.992 GHz at slow (ring bench, extracted), and ``ring_top`` is met at every corner in
       ``signoff/ring.toml`` (5.136 GHz at slow, ring_alone bench, extracted ring and phase
       buffers).
   * - R11
     - high
     - The detector's reset came from the first node of each flip-flop, which gave a gain of
       1.31 to 1.42 within 100 ps of zero error, and its thick-oxide logic made the pulses
       444 to 679 ps long.
     - Core-logic flip-flops and reset, up and down shifted to 2.5 V, reset taken from the
       shifted outputs. A constant offset current in the pump keeps the lock point beyond
       the modulator's swing.
     - Built: the rebuilt ``pfd``, the pump's 6.25 µA offset current, and the ``pfd``
       bench's charge against phase error from −2 to +2 ns at three corners, whose lock point
       at code 39 is −1019, −1082 and −983 ps at tt, slow and fast (schematic). The ``model``
       bench fits its detector to the same curve.
   * - R12
     - medium
     - The bias current's temperature slope is hidden because the corners pair ss with hot
       and ff with cold.
     - Flatten the bias against temperature at a fixed process, and run the block benches at
       the two crossings.
     - Built: ``make crossings`` runs the bias, pfd, cp, divider and ring benches at ss,
       2.375 V, −40 °C and ff, 2.625 V, 125 °C, and its first run is recorded in the design
       note "Block benches at the crossed corners". It found the last divider cell ignoring
       p3 and 13.2 nA of pump leakage at fast-hot, both pending. Pending: the flattened bias
       weighting, simulated with the bias bench but not yet in the cell (``review-r12``).
   * - R13
     - high
     - The loop bench ran pump codes at about 3.4 times the calibrated loop gain, and the
       spur bench used one band's gain at every corner.
     - Each corner's presets take the band that band search keeps for N = 22.4 and the code
       that calibration computes there.
     - Built: the ``presets`` bench and ``make presets``, which write
       ``tests/cases/loop_presets.toml``, generated again for the ring with the larger top
       band and the pump with its offset source. The ``loop``, ``power``, ``refspur`` and
       ``noise`` benches read it.
   * - R14
     - medium
     - The spur bench drives the detector with equal clocks, so it never sees the static
       phase offset that cancels the pump's own charge in lock.
     - Run the spur bench at the phase offset that nulls the net charge a cycle.
     - Built: the ``refspur`` bench finds the offset that nulls the net charge a cycle by a
       secant search and measures the ripple there over two halves that must agree within
       5%, at three corners and in the mismatch run. With the pump's offset source the null
       lies at −1862 ps at tt, where the spur is −41.2 dBc (schematic).
   * - R15
     - medium
     - The loop never closed, because the reference's new times were lost on ``resume``,
       and ``d_cosim`` delayed the modulator's words by its default 1 ns.
     - The co-simulated logic generates the reference and the pump enable with Verilog
       delays, placed from the divided edges it sees, in one run. ``d_cosim``'s delay is the
       logic's clock-to-output time.
     - Built: ``benches/loop_cosim.sv``, and ``tests/test_cosim.py`` checks the reference's
       period and the placement of its first edge against a divided clock with known edges.
   * - R16
     - medium
     - The divider bench's fastest point was 4 GHz with an ideal clock, below 1.1 times the
       ring's top frequency.
     - The divider bench runs at 1.1 times the ring's top of its corner through the real
       div_in buffer.
     - Built: the ``divider_sequence`` bench (own row divider_sequence, every corner at −40, 27
       and 125 °C) runs every division of a 16-to-31 sequence through the real div_in buffer at
       2.4 GHz, at the extracted ring's lowest band and at 1.1 times its top at the corner
       (4.54, 5.63 and 6.88 GHz), and prints div_out's shortest high and low levels. The flow
       constrains div_clk at 2.4 ns, 16 over 1.1 times the fastest band at v_mid, where band
       search holds vctrl (``flow`` bench). Pending: the divider at the slow-cold crossing's
       top (``divider-sequence-cold-top``).
   * - R17
     - high
     - div_out was low for only about 350 ps of each division, which the detector's
       thick-oxide input swallowed, so its down side stayed dead after the first reset.
     - div_out holds each level for at least 1.5 ns, the detector's input is core logic, and
       the detector is held reset while cp_en is low.
     - Built: the stretched div_out and the ``divider`` bench's level widths, the ``pfd``
       bench with the divider's own pulse, and the ``loop`` bench's log of up and down pulse
       pairs from the first reference edge.
   * - R18
     - high
     - The loop deck's bridge had an unknown band between two thresholds, so every divided
       edge clocked the co-simulated modulator twice.
     - Every bridge into co-simulated logic has one threshold.
     - Built: ``tests/test_cosim.py`` counts the co-simulated clock's edges against the
       analog ones and checks every such bridge; the ``loop`` bench prints the mean modulus
       of its run beside N.
   * - R19
     - high
     - Both TSPC cells lose their program bit when their clock stays high long, because the
       dynamic node shares its charge with the PMOS stack above it. At the fast process and
       27 °C or more, every modulus with p3 high came out 8 short at 2.4 GHz.
     - The clocked PMOS sits next to the dynamic node in both stages of both cells. The output
       converter's input stage is widened so that its hold latch is armed within the first
       cell's one-cycle pulse at 1.1 times the ring's top.
     - Built: the ``divider_sequence`` row of the project's configuration checks every modulus
       of 16 to 31 in sequence at 2.4 GHz, at the ring's lowest band and at 1.1 times its top,
       at −40, 27 and 125 °C at every corner. No division was wrong at any of the nine points
       (divider_sequence bench, schematic, design note "TSPC cells lose their program bit at
       fast and warm"). The cells as they were gave 32 wrong of 48 at fast and −40 °C.
   * - R20
     - high
     - The ring's top band at slow had little room for extraction, because the kit's MIM model
       has no bottom-plate parasitic and the bank nodes carried only 1 to 2 fF of wire. With
       0.45 fF a unit, band 63 fell to 3.09 GHz at v_mid at slow.
     - Each bank unit's bottom plate, vias and strap (0.45 fF, from a floor plan of one unit)
       are in the ring's wire loads, the bias weighting of R12 is in the bias cell, and bits 3
       to 5 are each one MIM with one multi-finger switch.
     - Built: band 63 runs at 3.803 GHz at v_mid at slow in the ring bench, and the largest
       band step is 2.17% at slow and 2.21% at fast (ring bench, schematic, design note "Ring
       top and bottom bands"). Built since: the ring is drawn and simulated from its
       extraction, its bank was resized there, and ``ring_top`` is met at every corner. With
       bits 0 and 1 at 1.46 µm and bits 3 to 5 scaled to match, the largest band step is 2.07%
       at tt, 1.85% at slow and 2.21% at fast, and the carries stay within 1.32% (ring and
       ring_carries benches at tt, slow and fast, extracted ring, in the CI run of that bank;
       design note "Ring on the extracted layout").
   * - R21
     - high
     - model_agreement was missed at 67 to 83%, because the pump's DAC gate lines, pulled to
       the rails while it was off, pulled the loop the wrong way for about 30 cycles after
       cp_en. The reference was a free-running clock inside ``d_cosim``, which lost an edge
       now and then.
     - The gate lines stay on their references and cp_en gates each code bit and switches the
       legs. The reference, the pump enable and the preset release are PULSE and PWL sources
       that each run moves to the co-simulated logic's placement, the settling run's divider is
       an XSPICE state machine, and the loop model's detector is fitted at the run's pump code.
     - Built: the ``loop`` bench counts the co-simulated logic's output edges against those
       that arrive in every run and fails when they differ, and ``tests/test_cosim.py`` shows
       the count failing on a deck that loses one edge. Row ``model_agreement`` gave 5.34% at
       tt, 8.35% at slow and 4.13% at fast, and the loop locked at all three (loop bench,
       schematic, present cells and presets, design note "Closed loop at every corner").
   * - R22
     - high
     - deterministic_jitter_transistors (101.07 ps at tt, 60.33 ps at slow) measured the relaxation of
       vctrl towards C1 after the preset's release, not jitter, and the model's figure beside it came
       from another window.
     - The transistor runs start with the preset off and with vctrl, C1 and C2 held at the settling
       run's mean control voltage by bench switches until cp_en. They keep the loop closed for 19
       reference cycles, and dj_pp_ps is read over the 16 after the third, beside the model's figure
       over 16 of its cycles.
     - Built: the ``loop`` bench prints vctrl − C1 at the first reference edge (+2.59 mV in the lock
       run) and dj_pp_ps 5.15 ps beside the model's 6.38 ps (loop bench, tt, run H). The stretch row
       deterministic_jitter_transistors reads it at every corner. At slow it gave 16.93 ps beside
       the model's 4.03 ps (run V), a gap that has not been traced (pending).
   * - R23
     - high
     - Random jitter (10.6, 14.0 and 8.1 ps) is led by vtoi and the bias cell, ahead of the ring, and
       the plan's target is 5 ps.
     - Filter the fixed currents, size vtoi's mirror for flicker, move the bandwidth toward 1.6 MHz
       and lower the ring's own noise (later work).
     - Pending: own row random_jitter_target, not built yet (``signoff/pending``, plan-targets).
   * - R24
     - high
     - An off band bit left its MIM's bottom plate floating, so the ring ran up to 2.4% slower from an
       operating point than from power-up and would slow by up to 1.8% in silicon as the plates leak.
     - Every plate has an sg13_hv_pmos pull-up to vdda (0.3 µm × 1 µm) gated by the bit's enable line,
       drawn in the ring's layout, and bits 0 to 2 are widened to win back their steps.
     - Built: own row ``start_diff`` (ring bench's power-up runs), 0.046%, 0.082% and 0.062% at tt,
       slow and fast (runs W and Y); ``signoff run signoff/ring.toml`` PASS with LVS matched (run W); range,
       band_step, band_carries and ring_top met at tt, slow and fast on the extracted ring (run W).
   * - R25
     - medium
     - The lock and model_agreement rows could not catch a wrong ring or divider, because the
       settling run's ring follows the presets and the transistor runs checked only the sign of the
       correction.
     - ``locked`` also requires the lock run's ring within 0.1% of N × 125 MHz in every settled
       cycle, and late minus lock on transistors within 20% of the loop model's run of the same two
       starts.
     - Built: worst settled cycle −0.061%, correction ratios 1.024 (pulse) and 1.051 (C1) at tt
       (loop bench, run H); ``tests/test_lock_record.py`` feeds an excerpt of a recorded lock run with
       the ring 1% fast and 1% slow and reads locked = 0, and the record as kept reads locked = 1.
   * - R26
     - medium
     - The model's slow and fast figures came from a ring fitted at stand-in bias currents, whose
       assertion fired in every run, and C4 was not judged there.
     - The ring bench and the model's ring fit take vtoi's current and vbn from the bias cell, the ring
       is kicked by a current pulse, and any error that an Icarus run of the model reports fails the
       bench.
     - Built: the ``model`` bench ran at tt, slow and fast with no model error and C4 relocked at all
       three (run G).
   * - R27
     - low
     - The noise bench used the nominal filter, an unloaded vbn, the pump's duty between equal clocks,
       and wrote its plot into ``doc/plots/`` during CI.
     - Each corner takes its fitted R1, C1 and C2, the ring runs with the divider's vbn current, the
       pump is weighted by its duty at the lock point, and the plot stays in the run folder.
     - Built: ``noise`` bench at tt, slow and fast, 10.67, 13.65 and 8.06 ps, pump duty at lock 29.6
       to 30.3% (run K).
   * - R28
     - high
     - The control window has no room for the spread profile beside the band residue, the step and
       drift.
     - Band search and calibration run with the profile at half its depth, and the band is kept only
       for writes within ±0.75%.
     - Pending: the modes are not built (``signoff/pending``, modes).
   * - R29
     - high
     - A legal setting could take the divider below 16.
     - A setting whose lowest ratio falls below 19.0 is refused with ndiv_error.
     - Pending: the modes are not built (``signoff/pending``, modes).
   * - R30
     - medium
     - A 500 ppm trim cannot settle to 1 ppm within 2 µs.
     - The trim is judged settled within 50 ppm.
     - Pending: the modes are not built (``signoff/pending``, modes).
   * - R31
     - medium
     - The plan's jitter, bandwidth, spur and power targets collide.
     - Bandwidth near 1.6 MHz through the pump current, ring noise toward −89 dBc/Hz at unchanged
       current, 6 mW of power headroom.
     - Pending: own rows random_jitter_target, reference_spur_target and power_target, not built yet
       (``signoff/pending``, plan-targets).
   * - R32
     - medium
     - The divider's locked rows must hold whatever the ring's top, and the converter's row must cover
       the output latch.
     - The ring's top is bounded at 5.27, 4.27 and 6.36 GHz; the divider cells are drawn and judged
       alone.
     - Pending: the divider's front end is not drawn (``signoff/pending``, divider-front-end-layout).
       The ring's curve top is 4.947, 3.820 and 6.174 GHz at tt, slow and fast (ring bench, run W).
   * - R33
     - high
     - Fast process, 2.375 V, 125 °C: band 0 at 2.440 GHz, held range from 2.406 GHz.
     - Every bank switch 1.25 times wider, bits 0 to 2 trimmed.
     - Built: own row range_low_supply_low, 2.341 GHz at worst (ring_bottom bench, run W).
   * - C1
     - medium
     - Window comparators fixed at 0.8 and 1.55 V leave only 0.29 V upward at 2.625 V, so a
       permitted band residue plus a 1% step trips drift and restarts band search.
     - The comparator thresholds track v_mid at ±0.42 V, and the pump's window reaches
       1.70 V at 2.625 V.
     - Circuit built: comparators in ``cp``. Pending: ``cp`` row on the trip points at every
       corner, and the logic case.
   * - C2
     - medium
     - The logic drives 2.5 V cells from 1.2 V cells, so a PMOS pump switch with a 1.2 V gate
       high never turns off, and comparator outputs enter 1.2 V gates at 2.5 V.
     - Every control pin of ``cp`` and ``ring`` is 1.2 V CMOS with an up-shifter inside the
       cell, the comparator outputs are 1.2 V, and every bench drives the codes at 1.2 V.
     - Built: level shifters in ``cp`` and ``ring``; the ``loop`` bench holds the codes at
       the 1.2 V logic rails through 1 kΩ, and the ``refspur`` bench through kit tie cells.
   * - C3
     - medium
     - After band_fail, writing the last good N back keeps the band without a restart, so the
       loop stays open in the wrong band.
     - A search start invalidates the calibrated N; band_fail applies any held NDIV value and
       restarts; a later valid NDIV write restarts the sequence.
     - Built: the ``logic`` bench's band_fail recovery case.
   * - C4
     - medium
     - A second 1% step in the same direction is 1.9% from the calibrated N and restarts the
       whole sequence, about 100 µs with the loop open.
     - Each write is compared with the present N. Steps of up to 1% that would leave the
       band's tuning move to the adjacent band with the loop closed.
     - Built: the ``logic`` bench's consecutive 1% steps, where the logic moves one band with
       the loop closed, and the ``model`` bench's consecutive-step runs (up from 19.2 and
       22.4, down from 25.6 and 22.4), which print ``relock_c4_first_us``,
       ``relock_c4_second_us`` and ``relock_c4_relocked``. Every step relocked at tt and slow
       (2.56 and 2.30 µs at tt, 3.07 and 2.56 µs at slow; model bench, fits to the
       schematic of the cells before the pump, divider, bias and ring changes), and the second step moves one band with the loop closed.
