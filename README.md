# restap

restap is a trimmed bandgap reference macro for SKY130 (sky130A). It delivers a buffered 1.200 V reference, VREF, and
five taps, VREF/2 to VREF/32, to the capacitor DAC of a 10 to 12-bit SAR converter whose low binary capacitors are replaced
by scaled references. An on-chip search trims VREF against a voltage that the tester forces on PAD_TRIM, and a 2-bit
curvature trim sets the core's curvature correction. The specification asks for VREF within 4 mV of 1.200 V over -40 to
125 C and a supply of 1.62 to 1.98 V after the search. In the CI run of commit 40dd9fa the extracted macro held it at the
three corners (1.68 mV at worst) and over the CI's 30 mismatch samples (2.70 mV at worst, section 3). Every block is hand-written SPICE on the kit's devices, and the search is synthesisable
SystemVerilog that runs inside ngspice during the trim bench.

## 1. Block diagram

The core's output VBG is buffered onto VREF, which feeds the tap divider. The trim loop closes through the comparator and
the search logic.

```
 VDD ──┬───────────────┬─────────────────────────────┐
       │               │                             │
  bg_startup ──► bg_core ──VBG──► ref_buffer ──VREF──┴──► tap_divider ──► VREF2 VREF4 VREF8 VREF16 VREF32
  (VBG sense,    Banba core,  │   folded cascode,  │
   kick)         pnp 8:200,   │   NMOS input       │
                 curvature Q3,│                    │
                 bg_opamp,    │                    │
                 bg_trim      ref_decap 3 pF       ref_decap 20 pF (dominant pole)
     CURV[1:0] ──► ▲ CODE[5:0], HALF              │
                   │                              ▼
 FUSE[5:0], ──► trim_search ◄── decision ── trim_cmp (swap switches, preamp, latch) ◄── PAD_TRIM
 FUSE_HALF         │                                                                  (tester 1.2000 V, 1 kohm)
 CLK, RST_N, ──────┴──► TRIM_CODE[5:0], TRIM_HALF, TRIM_DONE, TRIM_FAIL
 TRIM_EN
```

The blocks are listed below, one file each in `cells/` and `rtl/`.

| Block | File | Circuit |
|---|---|---|
| bg_core | cells/bg_core.spice, drawn by layout/bg_core.tcl | Banba core, pnp_05v5_W3p40L3p40 at 8:200 in a 7 x 31 centroid inside 81 dummies, R1, R4 and R5 of res_high_po_1p41 units in one interdigitated row, Rout of res_high_po_0p35 pairs, cascoded 80/20 lvt PMOS mirror with two res_high_po_1p41 units under each source and M3's drain held at M1's, and a curvature correction: pnp Q3 of eight units at a flat current from M7, resistor pair R5 into nodes A and B, 2-bit curvature trim on CURV[1:0] |
| bg_opamp | cells/bg_opamp.spice | Two-stage Miller op-amp, nfet_01v8_lvt pair, 10/20 lvt PMOS load, PMOS second stage from VDD, 6 pF Miller capacitor |
| bg_trim | cells/bg_trim.spice | Six binary res_high_po segments and a half-LSB segment at the VSS end of Rout with scaled NMOS switches |
| bg_startup | cells/bg_startup.spice | VBG sense, kick into node A, the mirror gates and the op-amp bias, release fading into 1 pF |
| ref_buffer | cells/ref_buffer.spice | Folded cascode in unity gain, NMOS input pair, 240 uA tail, cascoded bias sinks |
| ref_decap | cells/ref_decap.spice | 20 pF on VREF and 3 pF on VBG of cap_mim_m3_1 |
| tap_divider | cells/tap_divider.spice | 32 res_high_po units of 112 um^2, 32 uA |
| trim_cmp | cells/trim_cmp.spice | Swap switches, resistor-loaded preamp, regenerative and SR latch |
| restap | cells/restap.spice | Top level |
| trim_search | rtl/trim_search.sv | Two-pass binary search with swap, a 7-bit result A + B + 1 in half-LSB units, and TRIM_FAIL |
| restap_model | rtl/restap_model.sv | Real-number model of the macro for chip-level simulation, around the search's own RTL |

## 2. Pins

The macro has the pins below. Digital pins are 1.8 V CMOS on the same supply.

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| VREF | output | 1.200 V after trim |
| VREF2 to VREF32 | output | VREF/2 to VREF/32, unbuffered |
| PAD_TRIM | analog input | Trim target, forced by the tester at 1.2000 V |
| TRIM_EN | input | Trim mode, which powers the comparator and runs the search after reset |
| CLK, RST_N | input | Trim clock (100 kHz) and active-low reset |
| FUSE[5:0], FUSE_HALF | input | Trim code and its half-LSB bit in normal mode |
| CURV[1:0] | input | Curvature trim code, static, valid before and during the search; production code 1 |
| TRIM_CODE[5:0], TRIM_HALF | output | Result of the search for the fuse block: A + B + 1 of the two pass codes in half-LSB units |
| TRIM_DONE, TRIM_FAIL | output | Search finished, and result not to be fused |

## 3. Results

The figures below come from the CI run of commit 40dd9fa on 2026-12-26 (`.ci/run` on a clean clone, empty HOME), in
which every macro bench simulated the drawn and extracted bg_core with the other blocks as schematics. Each is the
worst over the corners, crossings and mismatch samples that the row covers. The corners are tt (1.8 V, 27 C), ss_cold
(1.62 V, -40 C, high resistor and capacitor corner) and ff_hot (1.98 V, 125 C), a crossing is a corner at 1.62 or 1.98 V
and -40 or 125 C, and a sample is one fixed-seed mismatch draw. The curvature code is 1 in every run.

That run ended SIGNOFF OPEN for the macro: the items that failed, the slope spread, the model's headline yield and the
untrimmed level's window, are listed in `signoff/pending`. The drawn core's own run ended SIGNOFF PASS.

| Row | Limit | Extracted | Worst at |
|---|---|---|---|
| VREF after the search, typical (function_tt) | 1.196 to 1.204 V | 1.1984 V | tt |
| VREF after the search, 10 samples a corner | 1.196 to 1.204 V | 1.1991 to 1.2013 V | tt |
| Drift, box method | 100 ppm/C | 1.62 ppm/C | ff_hot |
| Drift, 10 samples a corner | 100 ppm/C | 23.0 ppm/C | ss_cold |
| Tap error, 30 samples a corner | 1 mV | 0.54 mV | ff_hot |
| PSRR at VREF, 1 kHz | 40 dB | 59.0 dB | ss_cold |
| Recovery after a 0.5 pF load, with no DAC load on VREF | 70 ns | 39.1 ns | ss_cold |
| Start-up within 1 % after a 10 us ramp | 20 us | 14.8 us | ss_cold |
| Buffer phase margin | 45 deg | 77.8 deg | ff_hot |
| Core loop phase margin | 45 deg | 59.4 deg | ff_hot |
| Supply current, comparator off | 520 uA | 353.4 uA | tt |
| Drift, stretch | 40 ppm/C | 0.81 ppm/C | tt |
| VREF after the search, stretch | 1.198 to 1.202 V | 1.1991 to 1.2013 V, all 30 inside | tt |

The headline of the specification, VREF within 4 mV of 1.200 V from -40 to 125 C after the search, is met at the
three corners and by every one of the 30 mismatch samples, as follows. The rows over the
specification's supply and temperature range run at the twelve crossings.

| Row | Limit | Extracted | Worst at |
|---|---|---|---|
| Headline error, typical (headline) | 4 mV | 1.68 mV | tt |
| Headline error, 10 samples a corner (headline_mismatch) | 4 mV | 2.70 mV | ss_cold |
| Headline error, stretch (headline_stretch) | 2 mV | 2.70 mV, 3 of 30 over | ss_cold |
| Slope of VREF after the search, sigma of 30 samples (slope_sigma) | 4 ppm/C | 7.78 ppm/C, unmet | tt |
| Line regulation, 1.62 to 1.98 V (line_regulation) | 0.5 mV | 0.47 mV | ff_hot |
| PSRR at VREF, 1 kHz (psrr_range) | 40 dB | 51.0 dB | ff_hot, 125 C, 1.62 V |
| Load recovery, with no DAC load on VREF (load_settle_range) | 70 ns | 56.4 ns | ss_cold, 125 C, 1.98 V |
| Start-up (startup_range) | 20 us | 18.2 us | ss_cold, 125 C, 1.98 V |
| Buffer phase margin (pm_buffer_range) | 45 deg | 77.8 deg | ff_hot, 125 C, 1.98 V |
| Core loop phase margin (pm_core_range) | 45 deg | 59.2 deg | ff_hot, 125 C, 1.62 V |
| PSRR at VBG (dr4_psrr_vbg_range) | 46 dB | 52.0 dB | ff_hot, 125 C, 1.62 V |
| Forced starts, lowest VBG (dr14_startup_forced) | 1.1 V | 1.176 V | ss_cold, 125 C, 1.62 V |
| M3A and M3B, VSD over VDsat at the trimmed code (m3_headroom_range) | 1.0 or more | 1.120 | ff_hot, -40 C, 1.62 V |
| M3AC and M3BC, VSD over VDsat at the trimmed code (m3c_headroom_range) | 1.0 or more | 1.047 | ff_hot, 125 C, 1.62 V |

The two PSRR rows at VREF above are taken with CURV[1:0] held by a quiet source; a CURV pin driven high from VDD lowers
PSRR, most at ss_cold.

The rows of the curvature correction, the search's half LSB and the mirror's bias currents are met as follows in the same run.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Core drift at mid code, extracted core (curv_core_drift) | 10 ppm/C | 4.71 ppm/C | 4.29 ppm/C | 5.83 ppm/C |
| Core drift at CURV 0 against 3 (h5_drift_curv) | 5 ppm/C | 3.92 ppm/C | 3.53 ppm/C | 3.93 ppm/C |
| Smallest fall of VBG from one CURV code to the next (curv_monotonic) | 5 mV or more | 10.02 mV | 9.32 mV | 10.09 mV |
| VBG at code 0 below 1.200 V, every CURV code (curv_reach_low) | 7 mV or more | 80.7 mV | 105.8 mV | 52.6 mV |
| VBG at code 63 above 1.200 V, every CURV code (curv_reach_high) | 7 mV or more | 79.9 mV | 57.9 mV | 106.6 mV |
| Half-LSB step against the LSB (h4_half_step) | 0.4 to 0.6 | 0.494 | 0.494 | 0.492 |
| VREF after the search, mean of 30 samples (h4_vref_centre) | 1.1997 to 1.2003 V | 1.19998 V | | |
| Op-amp bias current from M4 (opamp_bias) | 1.5 to 3.0 uA | 2.01 uA | 1.74 uA | 2.34 uA |
| Buffer bias current from M5 (buffer_bias) | 3.0 to 6.0 uA | 3.93 uA | 3.63 uA | 4.32 uA |

The other project rows, from the plan review and the comparator budget, are met as follows in the same run.

| Row | Limit | Extracted | Worst at |
|---|---|---|---|
| Untrimmed VBG at mid code, 10 samples a corner | 1.145 to 1.255 V | 1.1558 to 1.2686 V, unmet | ss_cold, ff_hot |
| Core op-amp offset, sigma of 30 samples | 0.7 mV | 0.46 mV | tt |
| Core op-amp DC gain | 80 dB | 81.4 dB | ss_cold |
| Drift at code 0 against code 63, every corner | 5 ppm/C | 2.55 ppm/C | ff_hot |
| Trim step over all 64 codes, -40 and 125 C | 0.5 to 1.5 LSB | 0.99 to 1.01 LSB | ss_cold |
| PSRR at VBG, 1 kHz | 46 dB | 54.3 dB | ss_cold |
| Buffer input-pair gm | 1.2 mS | 1.95 mS | ff_hot |
| VREF at each trim decision against its settled value, every corner | 0.23 mV | 0.12 mV | ss_cold |
| TRIM_FAIL with PAD_TRIM floating | raised | raised | tt |
| Core drift at mid code | 100 ppm/C | 5.83 ppm/C | ff_hot |
| Tap error 70 ns after a discharged 0.5 pF switches on | 1 mV | 0.11 mV | ss_cold |
| Tap error with a 24.6 fF unit switched onto every tap at 1 MS/s | 1 mV | 0.26 mV | ss_cold |
| Comparator offset, each swap state | 1 mV | 0.05 mV | ff_hot |
| Comparator offset, sigma of 30 samples | 0.75 mV | 0.63 mV | tt |
| Comparator wrong decisions at 2 mV | 0 | 0 | every corner |
| Comparator current, on and off | 100 uA, 10 nA | 79.4 uA, 5.5 nA | ff_hot |
| Comparator input noise, estimated from .noise | 200 uV | 140 uV | ff_hot |

Each tap's source resistance and the largest average load current that moves it by 1 mV come from `signoff sim` runs
of the bench `taps_switched` at the three corners (commit 3833a67, with the same divider and buffer) and are given
below.

| Tap | Source resistance, tt | Source resistance, ss_cold | Largest average load, ss_cold | Error with a 24.6 fF unit at 1 MS/s, ss_cold |
|---|---|---|---|---|
| VREF2 | 9.53 kohm | 10.50 kohm | 95 nA | 0.26 mV |
| VREF4 | 7.09 kohm | 7.83 kohm | 128 nA | 0.20 mV |
| VREF8 | 4.13 kohm | 4.56 kohm | 219 nA | 0.11 mV |
| VREF16 | 2.21 kohm | 2.44 kohm | 410 nA | 0.06 mV |
| VREF32 | 1.14 kohm | 1.26 kohm | 793 nA | 0.03 mV |

The drawn core signs off alone with `signoff run signoff/bg_core.toml`, which `make test` runs after the macro; it ended
SIGNOFF PASS in the same CI run. DRC and LVS pass, and the planted layout fault `pnp_emitter_vias` (eight Q2 emitters
of the lower inner row left without vias) is caught by LVS. The drawn core is 133,591 um^2 (390.5 by 342.1 um), 2.70
times the area of its drawn devices (49,524 um^2 with the dummies, row `core_area_ratio` at most 3), with 9.0 pF of
extracted wiring in that run. Its locked row core_drift is given below for the
extracted core; each temperature is read from a transient after a supply ramp.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| core_drift, VBG at mid code, core alone with the macro's start-up | 100 ppm/C | 4.71 ppm/C | 4.34 ppm/C | 5.83 ppm/C |

A picture of the drawn core is in `doc/bg_core_layout.png`.

The real-number model (`rtl/restap_model.sv`), the trim logic and its flow gave the figures below in the same CI run.
The bench `model` fits the model at each corner to transistor runs of the whole macro at codes 0, 32 and 63 and at
code 32 for each curvature code, and compares it with the transistors at codes 10, 25 and 42 from -40 to 125 C in
15 C steps. The bench `yield` fits the model to 20 transistor mismatch samples of the macro and the comparator at each
corner, each temperature from a supply-ramp transient, draws 2,000 instances with their mean and covariance, and trims
each with the RTL search through the model's comparator and the tester's pad at 1.2000 V. The bench `logic` is the
self-checking testbench of the search around the model (`tests/logic/tb_trim.sv`), and `reset` the reset test; both
run in Icarus on the RTL and on the routed netlist with the kit's cell models. The bench `flow` runs the stock OpenROAD
flow for sky130hd (`flow/run.sh`) and times the routed netlist with OpenSTA, one corner at a time with a 5 % early and
late derate: the ss library at -40 C and 1.60 V, and the ff library at -40 C and 1.95 V.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Model against transistors, codes 10, 25 and 42 (model_vref) | 1 mV | 0.25 mV | 0.30 mV | 0.26 mV |
| Trim yield of 2,000 model instances (trim_yield) | 99.7 % | 100 % | 100 % | 100 % |
| Model instances within 4 mV of 1.200 V from -40 to 125 C (headline_yield) | 99.7 % | 99.95 % | 99.3 %, unmet | 100 % |

The yield run draws nine terms (the core's level, VEB, its curvature, the two weights and their slope, the LSB, the
buffer's and the comparator's offset) from 20 transistor samples a corner, and checks that their covariance has the
full rank of 9, which it had at each corner. The curvature terms stay at the nominal fit, because the samples run at
the production curvature code alone. Its headline share therefore rests on those nine terms and on the model's fit;
every instance trims, and the misses at ss_cold come from the spread of VREF's slope, which is widest there (range
document, section 8.4).

| Row | Limit | Result |
|---|---|---|
| Logic bench, failed checks (logic_bench) | 0 | 0 on the RTL and on the routed netlist |
| Logic bench, checks made (logic_checks) | 100 or more | 19,895 on each |
| Outputs unknown after reset (logic_reset) | 0 | 0 on each |
| Routing violations, antenna nets included (flow_violations) | 0 | 0 |
| Worst setup slack, slow and fast corners (flow_setup_slack) | 0 ns | 4891.6 ns |
| Worst hold slack, slow and fast corners (flow_hold_slack) | 0 ns | 0.249 ns |
| Standard cells, tap cells included | | 367 |
| Standard-cell area, block outline | | 2795.2 um^2, 76.8 um square |

Setup slack is large because the longest path starts at the comparator's decision, which is strobed at the falling
clock edge, and so has half of the 10 us period. The logic bench sweeps the comparator's offset through both signs, and
checks that the result is A + B + 1 of the two passes in half-LSB units and that VREF after the search lies within half
an LSB of PAD_TRIM for any offset below one LSB.

The macro's run catches its four planted faults: `trim_bit5_gate` (the bit-5 trim switches drawn with their gates on
CODE5) by `dr3_trim_step_min`, `trim_bit1_gate` (the bit-1 switches drawn on the bit-2 inverter, which codes 0, 32
and 63 can't show) by `model_vref`, `trim_average_round` (the average without its +1) by `logic_bench`, and
`curv_bits_swapped` (the two CURV pins drawn onto each other's switches) by `curv_monotonic`. The datasheet,
`doc/datasheet.rst`, gives the figures per corner, the tester procedure, the curvature trim, the model and the area.

## 4. Use

The trim of the whole macro at the typical corner runs with

    make trim

It builds the search with Verilator, draws the core (`make layout`), runs the trim bench at tt on the extracted core (the
nominal run, ten mismatch samples and a run with PAD_TRIM floating) and prints, for each run, VREF after the search
(`vref_v`), the two pass codes (`code_a`, `code_b`), TRIM_CODE (`code`), TRIM_HALF (`code_half`), TRIM_FAIL (`fail`) and
the largest distance from 1.200 V over -40 to 125 C (`headline_mv`).

The whole check runs with

    make test

It builds the search and the layout from source, runs the unit tests (the measurement scripts, the model fit, the
yield and flow reports, fetching pytest where it is missing), runs `signoff run` whole on `signoff/restap.toml` and on
`signoff/bg_core.toml`, and prints `signoff/pending`. `.ci/run` installs what it needs and calls `make test` with an
empty HOME.

`make logic` and `make reset` run the logic bench and the reset test on the RTL and on the flow's netlist
`build/flow/trim_search_final.v` (another netlist with `NETLIST=...`), and stop with an error if the netlist is missing.
`tests/logic/run.sh logic --parameters FILE` runs the bench on the model with a parameter file of "name value" lines.

Five more targets run outside CI. `make layout` writes the drawn core to `build/layout/bg_core.gds` with Magic in batch.
`make mismatch` runs the trim bench at every corner over 50 mismatch samples of seed 2027 (150 trim runs). Its last run
was on commit 9fcdadf, before the mirror's degeneration (range document, section 7.9: a headline error of up to 7.11 mV,
over 4 mV in 12 of the 150 samples); it has not been run on the degenerated core. The nearest figures for that core
come from a `signoff sim` run of the trim bench over 30 samples of the sign-off's seeds at each corner (range document,
section 8.4): every sample within 4 mV, 3.44 mV at worst, and a mean plus 3 sigma of 2.92 to 3.74 mV.
`make decompose` runs the `slope` bench on the schematic over 30 samples at tt, once with every draw and once for each
device group with that group's draw removed, and prints each group's share of the slope spread (range document,
sections 6, 7.4 and 8.4). `make model-curv` runs the model bench at the three curvature codes other than the production
code: its command, `signoff sim` of the bench `model` at the other codes, on the
sources of commit b293431 read 0.24 to 0.38 mV against the transistors at every corner and curvature code.

`make plots` runs the trim bench at 27 C over the three corners and three mismatch samples, the PSRR, load and
start-up benches at each corner at its own supply and temperature, the core's 64 trim codes at each corner at 27 C, and
the `slope` bench at every curvature code at each corner, into `build/plots/`. `doc/plots.py` then draws the datasheet
plots in `doc/` from the curves that those benches write, and fetches matplotlib where it is missing.

## 5. Tools

The project needs the tools below on PATH.

| Tool | Use |
|---|---|
| signoff | The project's sign-off. Only a run whose last line is SIGNOFF PASS is signed off. |
| ngspice 45 | Every bench, with d_cosim for the search |
| Verilator 5 | Builds the search for d_cosim through ngspice's vlnggen |
| Icarus Verilog 13 | Logic bench and reset test, on the model, the RTL and the gate-level netlist with the kit's cell models |
| Magic 8 | Draws bg_core from the kit's device generators (`make layout`) |
| Python 3 with pytest | Measurement script and its tests |
| OpenROAD flow scripts with Yosys 0.69, OpenROAD 26Q2, OpenSTA 3.1 and KLayout 0.30 | Synthesis, place and route of the trim search for sky130hd, and its timing at the slow and fast corners (`make flow`, in `$FLOW_HOME`) |
| sky130A under /opt/pdk | Devices, corners, Magic's technology files and the sky130_fd_sc_hd cells that drive the analog pins |

The sign-off run extracts the drawn core with Magic and matches it with Netgen itself. The layout picture
`doc/bg_core_layout.png` is made by `layout/plot_layout.py`, which needs the klayout module of `$PYTHON_EXE`.

The search runs in d_cosim with Verilator instead of Icarus. Under d_cosim Icarus runs one analysis a process, and the
trim bench needs the search and then the temperature sweep in one ngspice session, so that both see the same mismatch draw.

The flow of the trim search takes about two minutes on two cores (104 s in the run of section 3), and writes its
results under `build/flow`.

The CI run of commit 40dd9fa took 2208 s (36.8 minutes) on 8 cores from a clean clone, with an empty HOME. In the
macro's sign-off run the benches took 1736 s and the four planted faults 389 s; the drawn core's own sign-off run took
about 150 s. That is over the 30 minutes that a CI run should take. The trim bench (54 runs, about 6,600 CPU seconds
in the first CI run of this core) and the yield run (about 2,500) take most of the benches' time, and `trim_bit1_gate`,
which reruns the model bench at each corner, most of the faults'. KLU on the macro's decks cut the trim bench's search
by about a third at tt, and coarser step limits cut the start-up and load benches to a tenth and a third of their time,
with the same figures. The drift of the core at three codes and two curvature codes is a bench
of its own (`core_tc`), and the trim bench reads its drift at 12 temperatures 15 C apart, because each point of a DC
sweep and each short transient starts from a new operating point under the sign-off's simulator settings (design
failures, sections 6.5 and 6.7). In `core_tc`, `slope`, the yield run's samples and the model bench each temperature is
a transient from a supply ramp, and in `stability`, `load`, `core_trim_steps` and `core_block` each operating point comes
from a 50 us start with the supply on, because gmin stepping landed on false DC solutions or in the off state (design
failures, sections 9.7, 9.10 and 10.4). The sign-off run notes these operating points as found by ngspice's transient
fallback.

## 6. Open items

Every row of the specification that is not met yet, and every part not built yet, is listed in `signoff/pending` with its
figure or reason, and `make test` prints the list. The headline error is met over the CI's mismatch samples (2.70 mV at
worst), but the sigma of VREF's slope after the search reads 7.78 ppm/C against 4 ppm/C, and the model's headline yield
99.3 % at ss_cold against 99.7 %, where the slope spread is widest. The mirror's degeneration, eight Q1 units and a
larger op-amp load halved the slope spread (15.4 ppm/C before); the op-amp's offset and Q1 are its largest parts now
(range document, section 8.4). The source resistors widened the untrimmed level's spread, so the samples no longer fit
the plan's window of 1.145 to 1.255 V (1.2686 V at worst), though every one trims. The sub-1 V output range is not built
yet and stands in the list too.

## 7. Documents

| Document | Contents |
|---|---|
| doc/datasheet.rst | Datasheet: pins, operating conditions, figures at each corner, tester procedure, taps, start-up, the real-number model, the trim logic and the area |
| doc/range.rst | The macro over its supply and temperature range, the core loop's phase margin by two methods, the headline error budget and its attempts, the mismatch runs, the slope spread by device group, the curvature correction and the mirror's degeneration with their attempts |
| doc/design_review.rst | The review cases of the plan, of the range, of the headline and of the mirror, their fixes and the rows that show them |
| doc/design_failures.rst | Each design failure met while building, with its cause and fix |
| doc/bg_core_layout.png | The drawn core |
| doc/vref_temperature.png, doc/vref_curvature.png, doc/trim_transfer.png, doc/psrr.png, doc/load_step.png, doc/startup.png | Datasheet plots at the three corners, written by `make plots` (commit 26a68c1, on the extracted core) |
