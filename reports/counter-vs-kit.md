# Supply current: the 4-bit MCML column beside a counter of kit cells

Tuned-tally specification, sections 1 and 9.1: a static CMOS counter draws its current in spikes when hits arrive, an MCML counter a nearly constant current.  Compared, not passed or failed.  Written by tuned_tally.counter.supply.

## The two counters

- **MCML column**: `mcml_ripple4_x1`, the kpex extraction of its layout (`build/counters/mcml_ripple4_x1/work/column/pex/mcml_ripple4_x1_pex.spice`), in the column bench (counter/bench.py: bias from a diode copy of the tail and the ideal replica, CK through one schematic mcml_buf_x1, the other inputs ideal differential sources).
- **Kit counter**: `kit_counter4`, the same count/shift ripple function of sg13g2_sdfrbp_1 + sg13g2_mux2_1 per bit and a dummy bit, the kit cells' own SPICE view (counter/kit.py), inputs ideal CMOS sources.
- Both at tt (1.2 V), the same event sequence on the same slot timing (counter/bench.py _slots, _edges), inputs ramps 40 ps (20-80 %), ngspice's largest step 20 ps.  The current is the one into the counter's VDD pin (a 0 V source in series with it); bias, clock buffer and input sources sit on an ideal supply.

## Stimulus and checks

- 100MHz: 19 hits, one every 5 slots: 1 MSB period of 16 hits (the measured window, 16 hits, 160 ns) + 3 more; 110 slots in all, 222 ns simulated.
- 500MHz: 35 hits, back to back: 2 MSB periods of 16 hits (the measured window, 32 hits, 64 ns) + 3 more; 50 slots in all, 102 ns simulated.
- Slots of 2 ns in every run (a CK pulse rises at its slot's start and falls half way): a hit is the same 1 ns pulse at both rates.  Sequence: clear (S = 1, SI = 0, 4 SCK pulses; S = 0 inside one more SCK pulse), the hits, 3 idle slots for the ripple to settle, the count shifted out (S = 1, 4 SCK pulses, MSB first).
- Every run is checked against the reference model (counter/model.py): cleared before the hits, the count after the idle slots, the bits shifted out, and where hits are at least the settling time apart the state before every next hit.  A run that fails is an error, not a figure.

| run | MCML column: shifted out / hit states read / time points | kit counter: shifted out / hit states read / time points |
|---|---|---|
| 100MHz ideal | 0011 (count 3: correct) / 19 / 11460 | 0011 (count 3: correct) / 19 / 11460 |
| 100MHz noise1 | 0011 (count 3: correct) / 19 / 17943 | 0011 (count 3: correct) / 19 / 17943 |
| 100MHz noise2 | 0011 (count 3: correct) / 19 / 17943 | 0011 (count 3: correct) / 19 / 17943 |
| 100MHz package | 0011 (count 3: correct) / 19 / 11460 | 0011 (count 3: correct) / 19 / 11460 |
| 500MHz ideal | 0011 (count 3: correct) / 0 / 5652 | 0011 (count 3: correct) / 0 / 5652 |
| 500MHz noise1 | 0011 (count 3: correct) / 0 / 8439 | 0011 (count 3: correct) / 0 / 8439 |
| 500MHz noise2 | 0011 (count 3: correct) / 0 / 8439 | 0011 (count 3: correct) / 0 / 8439 |
| 500MHz package | 0011 (count 3: correct) / 0 / 5652 | 0011 (count 3: correct) / 0 / 5652 |

The MCML column with RFP decoupled to its VDD pin (MSB timing below), 500MHz noise1 / noise2: 0011 (count 3: correct) / 0011 (count 3: correct).

## Supplies

- **ideal**: the corner's VDD.
- **noise**: VDD carrying the waveform of ngspice `trnoise(20m 100p)`: a Gaussian sample of 20 mV rms every 100 ps, linear between samples, the first sample 0; seeds 1, 2 (numpy PCG64; the same samples for both counters).  Written as a PWL source from a seeded generator because ngspice 45's trnoise draws from a generator seeded at start-up from its process id, which `set rndseed` (in .spiceinit or .control), `setseed` and `.options seed` do not reseed: two runs with one seed differed.  A seed fixes the deck's text, so two runs with one seed give identical numbers.
- **package**: VDD through a bond wire (2 nH, 0.5 Ohm) onto an on-chip decoupling capacitor (10 pF), the counter's VDD pin on the on-chip node (resonance 1.13 GHz).

## How each figure is computed

Over the window of whole MSB periods of hits (from the first hit's slot start, 2^4 hit periods per MSB period), from the wrdata file of the counter's supply current and its VDD pin's voltage, time points as ngspice wrote them, the window's ends interpolated:

- mean current: the integral of i over the window / its length; AC rms: the rms of i - mean, the same way;
- peak-to-peak: max - min of the time points in the window;
- max abs di/dt: i resampled (linear) on a 10 ps grid from the window's start, the largest step / the grid step;
- on-chip bounce: max - min of the VDD pin's voltage in the window (package);
- energy per count: the integral of v(VDD pin) x i over the window / the window's hits, nothing subtracted (idle power included);
- MSB timing under noise: the MSB's crossings (MCML: Q - QN through 0; kit: Q through VDD / 2) of the window's hits; each edge's time against the same edge of the ideal-supply run (edge error), each period (an edge to the next of the same direction) against the same period of the ideal run (period jitter); both seeds pooled, sample std and max - min with their count;
- power at 1 Mcps: idle power = mean v x i over the second half of the first (idle) slot of the 100MHz ideal run; MCML: its idle power (its current is flat); kit: idle power + its energy per count at 100MHz x 1 Mcps.

## Supply current, side by side

Under noise both currents carry the noise charging each counter's own capacitance on VDD (C dV/dt of a new 20 mV rms sample every 100 ps): compare the ideal rows for the counters' own switching.  ngspice's largest step is 20 ps and it stepped at it except after input edges and noise samples (both counters got the same time points in every run): the 10 ps grid interpolates between steps, and di/dt and peak-to-peak are those of that resolution.

### 100MHz

| supply | mean current (uA): MCML / kit | AC rms (uA): MCML / kit | peak-to-peak (uA): MCML / kit | max abs di/dt (mA/ns): MCML / kit | energy per count (fJ): MCML / kit |
|---|---|---|---|---|---|
| ideal | 751.37 / 13.67 | 1.75 / 45.25 | 18.2 / 383.7 | 0.185 / 6.681 | 9016.4 / 164.1 |
| noise1 | 751.48 / 13.63 | 99.85 / 72.21 | 993.8 / 631.4 | 32.067 / 28.172 | 9032.4 / 165.4 |
| noise2 | 751.56 / 13.68 | 100.09 / 72.30 | 891.6 / 680.3 | 31.103 / 25.701 | 9038.1 / 165.8 |
| package | 751.30 / 13.65 | 1.71 / 45.24 | 16.0 / 380.7 | 0.181 / 6.477 | 9012.7 / 163.6 |

### 500MHz

| supply | mean current (uA): MCML / kit | AC rms (uA): MCML / kit | peak-to-peak (uA): MCML / kit | max abs di/dt (mA/ns): MCML / kit | energy per count (fJ): MCML / kit |
|---|---|---|---|---|---|
| ideal | 750.52 / 68.22 | 3.56 / 80.91 | 22.0 / 384.0 | 0.203 / 7.259 | 1801.2 / 163.7 |
| noise1 | 750.82 / 68.19 | 98.17 / 96.72 | 915.4 / 644.7 | 32.060 / 27.969 | 1805.8 / 164.1 |
| noise2 | 750.83 / 68.29 | 99.89 / 98.19 | 870.8 / 673.9 | 26.260 / 22.977 | 1805.9 / 164.3 |
| package | 750.45 / 68.12 | 3.60 / 81.95 | 22.7 / 401.1 | 0.196 / 6.901 | 1800.5 / 163.4 |

## Ratios MCML / kit

| rate / supply | mean current | AC rms | peak-to-peak | max abs di/dt | energy per count | on-chip bounce |
|---|---|---|---|---|---|---|
| 100MHz ideal | 55 | 0.0386 | 0.0474 | 0.0277 | 55 | - |
| 100MHz noise1 | 55.1 | 1.38 | 1.57 | 1.14 | 54.6 | - |
| 100MHz noise2 | 54.9 | 1.38 | 1.31 | 1.21 | 54.5 | - |
| 100MHz package | 55 | 0.0377 | 0.042 | 0.0279 | 55.1 | 0.0426 |
| 500MHz ideal | 11 | 0.044 | 0.0572 | 0.028 | 11 | - |
| 500MHz noise1 | 11 | 1.02 | 1.42 | 1.15 | 11 | - |
| 500MHz noise2 | 11 | 1.02 | 1.29 | 1.14 | 11 | - |
| 500MHz package | 11 | 0.0439 | 0.0567 | 0.0283 | 11 | 0.0451 |

## On-chip supply bounce behind the package

| rate | MCML: VDD pin p-p (mV) | kit: VDD pin p-p (mV) | MCML / kit |
|---|---|---|---|
| 100MHz | 0.85 | 19.87 | 0.0426 |
| 500MHz | 0.93 | 20.65 | 0.0451 |

## MSB timing under noise

Both seeds pooled; MSB period 16 hit periods.  A window of one MSB period holds two MSB edges and no whole period.

| counter | rate | edge error std / p-p (ps) | edges | period jitter std / p-p (ps) | periods |
|---|---|---|---|---|---|
| MCML column | 100MHz | 114.09 / 274.86 | 4 | - / - | 0 |
| MCML column | 500MHz | 97.97 / 307.68 | 8 | 180.89 / 427.65 | 4 |
| kit counter | 100MHz | 12.14 / 28.75 | 4 | - / - | 0 |
| kit counter | 500MHz | 7.80 / 25.52 | 8 | 9.09 / 18.71 | 4 |
| MCML column, RFP decoupled to its VDD pin | 500MHz | 10.96 / 27.35 | 8 | 5.72 / 13.66 | 4 |

- 100MHz, MCML / kit: edge error std 9.4, period jitter std -.
- 500MHz, MCML / kit: edge error std 12.6, period jitter std 19.9.
- The column bench holds RFP, the loads' gate bias, against ground (its replica on the ideal supply, an RC to ground): noise on the column's VDD is noise on every load's source-gate voltage, which sets the swing and so each bit's delay.  The last row adds 100 pF from RFP to the column's VDD pin (RFP follows the pin, as a load bias decoupled to its own supply does); its current figures hold that capacitor's current and are not reported.

## Power at 1 Mcps

| counter | idle power (uW) | energy per count (fJ) | power (uW) |
|---|---|---|---|
| MCML column | 902.14 | (flat) | 902.14 |
| kit counter | 0.0046 | 164.1 | 0.1687 |

- MCML / kit: 5.35e+03.  The kit's energy per count holds its idle power over one 100MHz hit period, counted twice in its power: 0.028 % of it.
- Mean current against the hit rate (ideal supply): MCML column 751.37 uA at 100MHz, 750.52 uA at 500MHz (x 0.999); kit counter 13.67 uA at 100MHz, 68.22 uA at 500MHz (x 4.99).

## Figure

![supply currents](counter-vs-kit.png)

Supply current of both counters over the first MSB period of the window at 100MHz (ideal supply), 16 hits, on the 10 ps grid.
