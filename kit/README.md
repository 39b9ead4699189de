# Kit tables

We size the circuits from these tables, which are simulated from the SKY130 models at tt (1.80 V, 27 °C), ss (1.71 V, 125 °C, res and cap high) and ff (1.89 V, -40 °C, res and cap low). Each table has a `corner` column, and the resistor and FO4 tables also give the temperature. Device figures come from the BSIM4 operating point of a W = 5 µm device with source and bulk tied. For the pfet, vgs, vds, id and vth are magnitudes. The fT column divides gm by the total gate capacitance `cgg_f`, which is the operating point's cgg plus the gate overlap capacitances (cgso and cgdo), because cgg alone leaves out the overlap and overstates fT by a factor of about 1.6 at L = 0.15 µm. At vgs = 0.9 V and L = 0.15 µm the sum agrees with the gate current of an AC run within 1% for both devices.

| file | contents |
|---|---|
| gmid_nfet_01v8.csv, gmid_pfet_01v8.csv | L of 0.15, 0.18, 0.25, 0.5 and 1.0 µm at vds of 0.6 and 0.9 V, vgs from 0 to 1.8 V in 25 mV steps: id, gm/ID, id/W (A/µm), gm/gds, fT, vth and total gate capacitance |
| delay_fo4.csv | rise, fall and average delay (50% to 50%) of an inverter with nfet W = 0.65 µm and pfet W = 1.3 µm (L = 0.15 µm) loaded by a 4x copy, driven by two inverters that are each loaded to fanout 4 |
| delay_rstage.csv | nfet common-source stage (L = 0.15 µm, W = 20 µm × 1 kΩ / rl) with a res_high_po load rl of 1, 2 or 4 kΩ, degeneration of rl / 2 of the same type and width (w = 1 µm, heads counted) and a load capacitance of 20, 50 or 100 fF |
| res_sheet.csv | res_high_po, res_xhigh_po and res_generic_po at w = 0.35 and 1.41 µm: resistance per µm of drawn length, per square of drawn width, the head term and the total at l = 10 µm |

In the stage table the gate bias `vin_bias_v` is solved at each corner from a DC sweep so that the output sits at 1.1 V, and `id_a` is the current at that bias. The gate then steps by 100 mV about the bias with 20 ps edges from an ideal source, and the table gives the small-signal `gain`, the delay from input to output midpoints for each output edge and the 10-90% transition times. The resistor figures are a straight-line fit of R(l) = ohm_per_um × l + head_ohm over drawn lengths of 1 to 20 µm with 10 mV across, at the corner's own temperature. The head term is the intercept of that fit, so it includes the model's length offset and can be negative (res_xhigh_po at w = 0.35 µm).

## Generation

The tables are written by `python3 tools/kit_tables.py`, which needs ngspice and `PDK_ROOT` in the environment. It builds the corner headers itself, runs the three corners as parallel ngspice processes in a temporary folder (one thread each, about 20 s in all), checks every model gm against the slope of its own id(vgs) sweep, and prints a few key figures. `--summary` prints them from the committed tables without simulating, and `--keep DIR` keeps the decks and raw outputs for inspection. The files must not be edited by hand.
