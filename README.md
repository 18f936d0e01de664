# Kuscap

Kuscap is a grounded capacitance multiplier in IHP SG13G2 (sg13_hv MOS, 3.0 to
3.6 V, 0 to 70 C) that emulates 2.0 nF from 20 pF of cap_cmim with one
Operational Trans-resistance Amplifier (OTRA), Km = R2/R1 = 100, and the 160 Hz
low-pass ECG channel filter that it completes: a series resistor Rs into the
emulated capacitor, buffered to OUT. Zin = Z1·Z3/Z2 with Z1 = R1, Z2 = R2,
Z3 = Cs, so Ceq = Cs·R2/R1, and only the resistor ratio has to match.

The whole chain runs on transistors at every corner, and the core (the OTRA, the
R1/R2 array, Cs and their companions) is drawn in Magic: DRC-clean, LVS-matched,
and its locked row runs on the extracted core.

## Block diagram

```
 src 10k      Rs 487k (kuscap_rs)   CX                  REF   RO 1.5M    OUT ── 5 pF
 ──/\/\/── IN ──/\/\/────────────────┬──────────[BUF +]──┬──/\/\/──┬──
                                     │   R1      [BUF -]──┤          ── CO 50 pF
                                     └─/\/\/── O         │          │  to VREF
                                               │         │  (kuscap_out)
          VREF ──||── PCS ─/\/\/─ P ┌────────┐ │         │ REF: the OTRA's
          Cs 20 pF       RC 2M      │  OTRA  ├─┘         │ inner ground
          VSS  ──||───────────── P  │        │ O         │
          CD 2.2 pF (body dummy)  N │        │ REF ──────┘
                     ┌──────────────┤        │
                     │              └────────┘ (kuscap_otra: two charge-amplifier
          O ──/\/\/──┘                          ports, differenced into a
          R2 = 25 rhigh units, CL across 17     common-source gain stage)
          R1 = 4 units; 1.5 and 150 MOhm (kuscap_net); bias: kuscap_bias
```

kuscap_core (spice/kuscap.spice) joins the OTRA with its network; kuscap is the
top level with ports VDD VSS IBIAS VREF IN CX OUT. The buffer's output REF is the
OTRA's ground and drives OUT through the output pole kuscap_out (RO into CO,
2.1 kHz): where the emulated capacitor fades, above a few kHz, that real pole
holds the stop band (doc/design-notes.md note 13). OUT's source impedance is
therefore RO, 1.5 MOhm, with 50 pF on chip. The leaves are xschem
schematics in cells/, each device's size with its reason beside it. All MOS
are sg13_hv; their junction areas and perimeters are left at 0, which the kit's
models take as "compute them from w and ng" (a kit fact from the project's
tool notes, not checked here); the estimated wire loads are the kit's
cparasitic on P, N, O, CX and the OTRA's inner nodes, as long as the whole
chain's rows run on the schematic core (see Sign-off).

The four techniques of the plan are in this cut: the OTRA's ground is the
buffer's output (REF = OUT), so R1 carries no signal at DC; Rs is rppd while R1
and R2 are rhigh; R2 is netlisted as its 25 units, a line, with CL sized on it;
and the ports carry no quiescent current (charge amplifiers: Cf = 20 pF, P's DC
path a pseudo-resistor, N's through R2). doc/design-notes.md says where the
cut departs from the plan and why (no guard well, RC in series with Cs, the
body dummy CD, no pseudo-resistor on N).

## Results

Figures from `signoff sim` of each bench (2026-12-25; `make crossings` ran the
same benches at the three sign-off corners and the crossings, with mismatch off;
the mismatch rows from `signoff sim BENCH --corner tt`), on the schematic
netlists with estimated wire loads, except the row marked extracted. `signoff
run` on both configurations gives the verdict (see Sign-off). Corners: tt
(3.3 V, 27 C), slow_cold (ss, 3.0 V, 0 C, wcs passives), fast_hot (ff, 3.6 V,
70 C, bcs passives). "Met" means met at every corner the row names.

| row | figure | limit | tt | slow_cold | fast_hot | met | source |
|---|---|---|---|---|---|---|---|
| corner (kuscap_core) | ac.corner_hz | 110 to 230 Hz | 153.8 | 124.2 | 194.4 | yes | extracted core |
| corner | ac.corner_hz | 110 to 230 Hz | 153.0 | 123.5 | 193.5 | yes | schematic |
| passband_loss | ac.loss_10hz_db | ≤ 0.5 dB | 0.020 | 0.030 | −0.011 | yes | schematic |
| attenuation | ac.atten_2k_db | ≥ 17 dB | 27.2 | 29.2 | 24.2 | yes | schematic |
| stopband (project) | ac.stop_db, 2 kHz to 10 MHz | ≥ 17 dB | 27.2 | 29.2 | 24.2 | yes | schematic |
| noise | noise.out_uv | ≤ 10 uV | 8.08 | 7.49 | (not named) | yes | schematic |
| noise_hot (project, DR7) | noise.out_uv | ≤ 10 uV | | | 9.41 | yes | schematic |
| noise_stretch (stretch) | noise.out_uv | ≤ 6 uV | 8.08 | 7.49 | (not named) | no | schematic |
| noise_wideband (project, stretch) | noise.out_wide_uv, 0.5 Hz to 10 MHz | ≤ 29 uV | 19.2 | 16.3 | (24.6, not named) | yes | schematic |
| thd | thd.thd_db | ≤ −46 dB | −90.2 | −85.7 | −60.6 | yes | schematic |
| thd_mismatch (project) | thd.thd_db, 30 samples at tt | ≤ −46 dB | −93.2 to −86.7 | | | yes | schematic |
| offset | offset.out_mv, 3σ of 30 samples | ±20 mV | −0.72 to +0.41 | | | yes | schematic |
| supply | supply.idd_ua | ≤ 40 uA | 22.2 | | | yes | schematic |
| corner_mismatch (stretch) | ac.corner_hz, 30 samples | 150 to 170 Hz | 152.7 to 153.4 | | | yes | schematic |
| function_typ | ceq.ceq_nf | 1.9 to 2.1 nF | 2.013 | | | yes | schematic |
| function | ceq.ceq_nf | 1.7 to 2.3 nF | 2.013 | 2.234 | 1.791 | yes | schematic |
| otra_pm | otra_loop.pm_deg | ≥ 45 deg | 69.8 | 80.7 | 55.1 | yes | schematic |
| buffer_pm | buffer_loop.pm_deg (at REF) | ≥ 45 deg | 82.5 | 82.4 | 80.7 | yes | schematic |
| port_p_pm (project) | port_p_loop.pm_deg | ≥ 45 deg | 74.4 | 66.6 | 81.8 | yes | schematic |
| port_n_pm (project) | port_n_loop.pm_deg | ≥ 45 deg | 55.6 | 55.2 | 56.7 | yes | schematic |
| startup | startup.settle_ms | ≤ 50 ms | 0.89 | 0.85 | 1.74 | yes | schematic |
| startup_state (project) | startup.state_err_mv | ≤ 5 mV | 0.068 | 0.249 | 1.005 | yes | schematic |
| startup_supply (project) | startup.idd_err_pct | ≤ 5 % | 0.011 | 0.037 | 0.009 | yes | schematic |
| startup_ports (project) | startup.port_err_mv | ≤ 100 mV | 143.9 | 286.6 | 106.6 | no | schematic |
| step_tail (project) | step.tail_mv | ≥ 150 mV | 284.5 | 27.6 | 514.0 | no | schematic |
| ripple (project) | ripple.vss_rej_db at 50 Hz | ≥ 40 dB | 53.9 | 45.1 | 52.3 | yes | schematic |
| model_corner | model.corner_err_pct | ±5 % | | | | not built | |
| model_ecg | model.ecg_err_pct | ≤ 2 % | | | | not built | |

The step bench also prints the output's largest deviation from a first-order
filter at the chain's own corner during a 0.5 V step (glitch_mv): 20.8, 40.1
and 23.9 mV (most of it the 2 kHz output pole, which the reference lacks). The
largest step handled without starving the gain stage is not yet established:
a 0.5 V step from the solved operating point at slow_cold takes the tail node to
27.6 mV (row step_tail, listed).

Two planted faults run with every sign-off. tests/faults/cs_bypasses_rc.patch
wires Cs past RC in the schematic and in the layout alike, and otra_pm must
fail on it (it reads 0 deg: the loop encircles -1).
tests/faults/layout_cf_tops_swapped.patch exchanges CFP's and CFN's top-plate
straps in the layout script, and LVS of kuscap_core must fail on it. The model
rows, the model's planted fault, the corner-measurement script and the
datasheet are not built yet; they stand in
signoff/pending with their reasons, as do the unmet rows and the open review
findings below.

### Crossings, outside CI (`make crossings`, schematic)

Each block's shortest bench at eight crossings (sweeps/crossings.toml):
ss 0 C 3.6 V wcs; ss 70 C 3.0 V wcs; ff 70 C 3.0 V bcs; ff 0 C 3.6 V bcs; ss and
ff at 27 C, 3.3 V with bcs and with wcs passives; tt with wcs and with bcs.

| row | worst at a crossing | where |
|---|---|---|
| corner | 123.2 to 194.6 Hz | ss_hot_3v0, ff_cold_3v6 |
| stopband, attenuation | 24.2 dB | ff_hot_3v0 |
| function | 1.792 to 2.235 nF | ff crossings, ss_hot_3v0 |
| otra_pm | 54.3 deg | ff_hot_3v0 |
| buffer_pm | 78.9 deg | ff_cold_3v6 |
| port_p_pm, port_n_pm | 64.0, 54.9 deg | ss_cold_3v6 |
| ripple | 45.0 dB | ss_hot_3v0 |
| thd | −79.0 dB (ss_hot_3v0); −60.6 dB at ff_hot_3v0 as at fast_hot | |
| startup | 1.69 ms; startup_state 0.78 mV | ff_cold_3v6, ff_hot_3v0 |
| step_tail | 123.4 mV (missed) | ss_cold_3v6 |
| startup_ports | 280.2 mV (missed) | ss_cold_3v6 |

Every block works at every crossing; the two project rows that miss at the
sign-off corners (step_tail, startup_ports) miss at crossings too and are
listed. THD under the 30 mismatch samples at fast_hot (`make thd_hot`, the
review's R3): −61.5 to −59.7 dB. The mechanism is P's pseudo-resistor
(design note 16).

## Sign-off

`signoff` is a tool this project needs: it is installed on the machine and is
not part of this repository. It runs the benches at every corner and holds each
figure to the specification; its last line is the verdict, and only
**SIGNOFF PASS** is signed off. Two configurations: signoff/kuscap.toml (kind
models, the whole chain with the locked rows of kuscap.limits.toml and the
project's own rows) reads SIGNOFF OPEN, everything that fails being on the
pending list; signoff/kuscap_core.toml (kind analog, the drawn core with the
locked kuscap_core.limits.toml: DRC, LVS, extraction and the corner row on the
extracted core) reads SIGNOFF PASS. The .limits.toml files are unchanged copies
of the lock. In kuscap.toml the core is still its two schematic leaves with
estimated wire loads. The core's cut nets (O and OD, VP and VPO, VN and VNO)
are ports of the drawn core, joined in spice/kuscap.spice, so the loop benches
can cut the extracted core too; but there the OTRA loop's return ratio at O
starts at +92 deg at 1 Hz where the schematic's starts at -93 deg (not traced
yet), and each transient corner takes 4 to 5 minutes (design note 21; listed
as layout_core).

## Two commands

On a machine with the EDA tools and the IHP kit ($PDK_ROOT, default /opt/pdk):

```
make sim     # the main job: netlists, then every bench of the whole chain at tt, its table
make test    # the tests: unit tests, then signoff run on each configuration, then signoff/pending
```

`.ci/run` installs what the project uses and calls `make test`. Design runs:
`make design` (dr1, dr2, dr3, dr4, dr9). The core's layout: `make layout`,
`make drc`, `make lvs` (layout/layout.mk; signoff runs DRC and LVS itself too).
Outside CI: `make sweeps` (crossings, offset300, thd_hot). Steps not built yet
(`make model`, `plots`) stop with a message.

## Layout of the core

layout/kuscap_core.tcl draws kuscap_core in Magic (with res_array.tcl,
cap_array.tcl and otra.tcl), writes build/layout/kuscap_core.gds and adds the
layers Magic leaves out of rhigh (layout/gds_fix.py). 594.4 x 341.9 um
(203,250 um², from signoff's figure kuscap_core.area_um2), against the plan's
0.1 mm². The 29 resistor units are one row of 0.5 um rhigh segments (six
308.85 um segments a unit), R1's four units at the centroid, R2's 25 mirrored
about it, shorted dummies and a p+ ring on VSS at the ends; Cs, CFP and CFN are
57.7 um MIM units in mirrored columns (N S P | P S N) with dummy strips tied to
VSS; the OTRA's pairs are common-centroid rows (A B B A B A A B), the P and N
ports drawn alike and mirrored. Its ports, labelled on metal at the top edge,
are VDD VSS IB_OTRA VREF CX O REF OD VPO VP VNO VN, each pair of a cut net side by
side for the level above to strap. signoff run signoff/kuscap_core.toml: DRC 0
errors (the kit's KLayout decks), LVS match, extraction (capacitance only).

![kuscap_core layout](layout/kuscap_core.png)

Seen in the extraction and not yet balanced: P has 2.4 fF more to VSS than N,
and P-to-VP coupling is 16 fF more than N-to-VN (mostly the pseudo-resistor,
which only P has; about 0.08 % of CFP).

## Design review

The plan's review found nine faults (DR1 to DR9); each has its run. Figures are
from the schematic at tt, from the make target named.

| ID | finding | bench, test or run | status |
|---|---|---|---|
| DR1 | class-A ports too noisy | `make dr1`: OTRA alone, input-referred port current noise 11.5, 3.7, 5.2 fA/√Hz at 1, 10, 100 Hz | open: goal 4.5 fA/√Hz; the port amplifiers' mirrors and pairs dominate. The ports carry no quiescent current (charge amplifiers) and the chain's noise rows are met (8.08 uV tt, 9.41 uV fast_hot) |
| DR2 | port voltage noise missing from the budget | `make dr2`: port amplifiers' share of the output noise 2.43 uV (P), 1.80 uV (N) | open: goal 2 uV at slow_cold, not met at tt; slow_cold not run |
| DR3 | the loop flat at high frequency | otra_loop, buffer_loop and the port loop benches (whole chain); `make dr3`: 10 mV step, no overshoot at OUT or O, no ringing; Re Y(CX) | open: Re Y(CX) reaches −8.8 uS near 500 kHz (goal ≥ 0 from 1 Hz to 10 MHz); it no longer reaches OUT (stopband row met); margins met at every corner and crossing |
| DR4 | one lumped R2 hides the line | `make dr4`: net-only I(N)/V(O)·R2 within −0.22 % and −0.01 deg up to 200 Hz | closed at tt (goal ±1 %, ±1 deg); schematic against extracted not run yet: the corner row reads 153.8 Hz extracted against 153.0 Hz schematic at tt (0.5 %) |
| DR5 | the buffer's load is not 5 pF | buffer_loop with the whole network: 80.7 deg worst | closed: no guard well; the buffer drives REF and the output pole |
| DR6 | 30 samples misread the offset | `make offset300`: 300 samples at tt | open: 299 samples solved, sample 262's operating point failed, so no 300-sample statistic was printed |
| DR7 | noise hot with bcs passives | project row noise_hot: 9.41 uV at fast_hot | closed (10 uV limit) |
| DR8 | R1 = 2 MOhm not taken | noise and attenuation rows together: 8.08 uV, 27.2 dB at tt with R1 = 1.5 MOhm | closed |
| DR9 | abstol too coarse for nA ports | thd and offset run at abstol 1e-15; `make dr9`: 1e-15 against 1e-16 | closed: thd differs 0.004 % (−90.20 against −90.21 dB), offset 0.004 % |

The review of the first landing (R1 to R6, issue 6):

| ID | finding | bench, row or run | status |
|---|---|---|---|
| R1 | the stop band comes back above 3 kHz | row stopband (ac.stop_db, 2 kHz to 10 MHz) | closed: output pole kuscap_out, 24.2 dB worst (fast_hot), note 13 |
| R2 | wideband noise 216 uV | stretch row noise_wideband | closed: 19.2 uV tt, 16.3 uV slow_cold |
| R3 | THD 30 dB worse hot | `make thd_hot`: 30 samples at fast_hot, −61.5 to −59.7 dB | mechanism found (P's pseudo-resistor, note 16); row met |
| R4 | a large step starves the gain stage | step bench, row step_tail | open: 27.6 mV at slow_cold against 150 mV after three attempts (note 14), listed |
| R5 | benches start in a state the chip does not reach | startup row startup_ports; the step bench runs from the operating point and from the ramped state | open: 286.6 mV at slow_cold against 100 mV, listed |
| R6 | ground ripple through the R2 line's body | ripple bench, row ripple | closed: CD and CO returned (note 15), 45.1 dB worst |
| case 3 (issue 4) | port amplifiers' own loops | port_p_loop and port_n_loop benches, rows port_p_pm, port_n_pm | closed: 66.6 and 55.2 deg worst; a kick test in place of the Nyquist count (note 18) |

The second review's cases (issue 4) are in doc/design_review.rst.

## Layout of the repository

- cells/: the leaf schematics (kuscap_otra, kuscap_buf, kuscap_bias,
  kuscap_net, kuscap_rs, kuscap_out); build/xschem/ gets their netlists
  (`make netlist`).
- layout/: the core's Magic script and its parts, the GDS fix-up,
  the make rules (layout.mk) and the layout's picture.
- sweeps/crossings.toml: the crossings configuration (outside CI).
- spice/kuscap.spice: kuscap_core and kuscap, hand-written.
- benches/: the sign-off decks (one per bench), their fixtures, and
  benches/design/ for the design runs.
- signoff/: the two configurations, the locked limits (copies), the pending list.
- tools/: the main-job script, the noise ranking (tools/noise_top.py, tested
  in tests/), the DR9 run.
- doc/design-notes.md, doc/design_review.rst.
