# Device models

We sweep the kit's MOS devices and npn13G2 over temperature and supply with ngspice, extract a few figures from each sweep into a look-up table, and model each figure along temperature. The models are a quadratic or a line in temperature for most figures and a table along temperature for Ioff. Each model is built from training temperatures only and is judged at held-out temperatures, once by the fit step on the sweep's own rows and once by signoff on fresh runs.

## Devices and sweeps

| Device | Model library and sections | W x L (um) | Supplies (V) |
|---|---|---|---|
| sg13_lv_nmos, sg13_lv_pmos | cornerMOSlv.lib, mos_tt, mos_ss, mos_ff, mos_sf, mos_fs | 1.0 x 0.13 | 1.08, 1.20, 1.32 |
| sg13_hv_nmos | cornerMOShv.lib, same sections | 1.0 x 0.45 | 3.0, 3.3, 3.6 |
| sg13_hv_pmos | cornerMOShv.lib, same sections | 1.0 x 0.40 | 3.0, 3.3, 3.6 |
| npn13G2, Nx = 1 | cornerHBT.lib, hbt_typ, hbt_bcs, hbt_wcs | kit default | Vce = 1.0 |

One deck runs per device and section (templates/device.sp, templates/hbt.sp). Its control loop visits every temperature and supply, resets, and sets the temperature again after each reset. For a MOS device it runs Id-Vg at |Vds| = 50 mV and at |Vds| = VDD, and Id-Vd at four gate voltages up to VDD, all in 5 mV steps. The figures are taken in the same ngspice session with `meas` and printed as "name = value" lines. Magnitudes are used throughout, so the same lines serve an NMOS and a PMOS.

| Figure | Definition |
|---|---|
| vth_lin_V, vth_sat_V | \|Vgs\| at \|Id\| = 100 nA x W/L, at \|Vds\| = 50 mV and at VDD |
| ion_A | \|Id\| at \|Vgs\| = \|Vds\| = VDD from Id-Vg. Id-Vd gives it again, and the two must agree within 0.5% or the sweep fails |
| ioff_A | \|Id\| at Vgs = 0 and \|Vds\| = VDD |
| ss_mV_per_dec | d\|Vgs\| / d log10 \|Id\| at \|Vgs\| = \|Vth(sat)\| - 0.1 V |
| vbe_V, beta | Vbe and Ic / Ib at Ic = 10 uA, from a Gummel sweep at Vce = 1.0 V |

The MOS decks run with reltol = 1e-4 and abstol = 1e-16. A DC sweep stops iterating once each current moves by less than abstol, and Ioff goes down to 3 fA. With the default abstol of 1 pA the sweep's Ioff of sg13_lv_nmos at tt, 1.08 V and 25 C read 21.6 pA against 21.8 pA from an operating point at the same bias. At 1e-16 the two agree within 0.03% down to 3 fA. The HBT decks keep the default, since at 1e-16 the bcs and wcs sections stop with "timestep too small", and the smallest current they measure, Ib at Ic = 10 uA, is about 4 nA.

## Temperatures

| Set | Temperatures (C) | Use |
|---|---|---|
| Training | -55, -40, -30, -10, 0, 10, 25, 40, 50, 70, 85, 95, 115, 125, 140, 150 | the only rows that enter a fit or a table |
| Held out | -50, -35, -20, 60, 105, 120, 145 | playback only |

The held-out set has a point in the first and in the last training interval and points on each side of the rated range. A fit refuses any temperature outside the training set, and the fit step fails when a device, section and supply lacks any training or held-out temperature.

The kit's models are rated from -40 to 125 C. Any value outside that range is flagged as extrapolation, even where the training grid has points. The summary prints the flag beside each worst error, and the playback bench prints a note above its figures.

## Models

| Figure | Form | Coefficients in fits.csv |
|---|---|---|
| vth_lin_V, vth_sat_V, ion_A | quadratic in t = T - 25 C | c0, c1 per K, c2 per K2 |
| ss_mV_per_dec, vbe_V | linear in t | c0, c1 per K |
| beta | ln(beta) linear in 1000 / T, T in kelvin | c0, c1 |
| ioff_A | table along T, natural cubic spline of ln(Ioff) against 1/T | c0 is Ioff at 25 C, c1 the activation energy at 25 C in eV |

Least squares comes from tcllib's math::linearalgebra. fits.csv gives each fit's form, unit, coefficients and the largest relative error at its training points.

The Ioff table is build/devices/tables.csv. It holds ln(Ioff) at every training temperature for each device, section and supply, and the spline runs through every point, so its training error is zero. The spline's end curvature is zero. Past the first or last point the table continues as a straight line in 1/T with the slope the spline has at that point. Every such value lies outside the rated range and carries the extrapolation flag. The temperature coefficient we report for Ioff is its activation energy, -k d ln(Ioff) / d(1/T) at 25 C, taken from the spline's slope.

We chose the table because no closed form held. In our fit step on the earlier training set of -40, 0, 25, 85 and 125 C, floor + exp(quadratic in T) missed 5% at -20, 60 or 105 C in 20 of the 60 device, section and supply groups, worst -12.2% for sg13_hv_pmos at tt, 3.0 V and -20 C. On the lut.csv of this tree, with the sixteen training temperatures above, floor + exp(quadratic in T) and floor + exp(quadratic in 1/T), fitted in relative error outside the repository with numpy, each missed 33 groups at the seven held-out temperatures, worst 54% and 29%. The spline misses none (results below). A natural spline continued past its end points missed -55 C by up to 44% and 150 C by 11%, which is why the training grid reaches -55 and 150 C.

## Playback

The fit step plays each model back on the sweep's held-out rows. A model that misses any of them by more than 5% is left out of fits.csv and tables.csv and written to signoff/pending as `spec:fits/DEVICE/SECTION/SUPPLY/FIGURE` with its worst error. A row at exactly 5% is kept.

signoff/devices.toml judges the written models on fresh runs. Its benches are written by `bin/betherm bench` from the same templates, with the models and temperature left to signoff, so a figure has one definition. After each run, benches/playback.tcl reads the run's log, evaluates the fit or the table at signoff's temperature and prints the error of every figure in percent. One [[spec]] row per device, figure and supply bounds that error at 5% at every held-out temperature and at every MOS section, and two rows do the same for npn13G2 at the three HBT sections. The post script exits non-zero, with the reason, when a variable or the log is missing, the log lacks a figure or holds an ngspice error, or a figure has no fit. A missing fit therefore fails its row, and no missing row is passed over with a note.

signoff/devices.toml and benches/*.sp are generated, and a test holds the committed files equal to what the generator writes now.

## Checks of our own

| Check | What it compares | Bound |
|---|---|---|
| Vth from the raw curves | log interpolation of the stored Id-Vg curves against the sweep, each device at tt, nominal supply, 25 C | 1 mV |
| SS from the raw curves | two points a decade apart around the SS point, each device at tt, nominal supply, 25 C | 5% |
| Ion and Ioff by operating point | a separate `.op` deck at each bias, each device at tt, nominal supply, 25 C | 0.5% |
| beta by operating point | a separate `.op` at the sweep's Vbe, typ, 25 C | 1% |
| Reported ratios | Ion and Ioff at 125 C over -40 C in results/devices.md against a division of two rows of lut.csv | 1% |
| Reported slopes | dVth/dT and the activation energy in results/devices.md against chords of lut.csv between 10 and 40 C | 5% for dVth/dT, 10% for Ea |
| dVbe/dT | the fitted slope against (Vbe - Eg/q - 3kT/q) / T | 35%, which still fails a factor of 2 or a wrong sign |

## Fault

tests/faults/vth_tc_sign.patch flips the sign of every Vth slope as fits.csv is written, after the fit step has judged the unflipped fit. The fault's build checks that the patch sits in the copy exactly, with no fuzz, reruns `bin/betherm fit`, and expects the Vth row lv_nmos_vth_sat_1p20 of signoff/devices.toml to fail.

## Results

results/devices.md is the summary that `bin/betherm fit` writes after `bin/betherm devices` and `bin/betherm hbt` on this tree, and a test holds it equal to the summary of each fresh build. It gives the temperature coefficients of the typical section and the worst held-out error of each figure and device. All 60 MOS groups keep all five figures, and all three HBT sections keep both.
