# Conveyor: a held correction that leaks to a rail

## Fault

Nothing limits how long the channel stays awake, and the specification holds WE within 5 mV of VWE at 10 uA at every corner. Once AZ_N rises, OTA2's storage node (NG, and CAZ behind the zero resistor) has no DC path. The drain junctions of the two NMOS switches on it, the hold switch xh2 and the short xcs, draw about 70 fA each into VSS at ff_hot, which walks the correction down at about 10 mV/s on the 15 pF (0.42 mV/s at WE, the figure that ota2_drift held) until the nulling pair is fully steered. The pair's full reach is 8.3 mV at WE at tt and 10.5 mV at ff_hot (storage node from VSS to AVDD), not the "about 3 mV" that its comment and design review R17 gave, so the correction ends beyond 5 mV.

The project's benches passed because we_deviation runs only through the wake and the first frames, and ota2_drift holds a one-second rate, never the level where the drift ends.

## The row

blk_ota2 now takes its storage nodes to a rail from `trail` on, through a bench source on the nodes (`force_rail` 1 for AVDD, 0 for VSS), and prints `rail_dev_mv`, the larger |WE - VWE| of its two copies (OTA2's raw offset forced to +2 and -2 mV) over the last 20 us. The project's row we_held_at_rail holds it at 10 uA with the M = 32 park, at every corner, against 5 mV. The bench also takes `m` now, which sets Mf's park level as the controller does.

On the circuit before the change (commit 1af6fa7), with NG forced to VSS, where its leakage took it (`signoff sim` of blk_ota2 with `iin=10u m=32 trail=40u tstop=300u force_rail=0`, this bench on that circuit):

| Corner | +2 mV copy | -2 mV copy |
|---|---|---|
| tt | -6.20 mV | -2.20 mV |
| ss_cold | -5.27 mV | -1.27 mV |
| ff_hot | -7.17 mV | -3.17 mV |

## First cut: a matched reference, walking down

The nulling pair's second gate moved from VWE to NGR, a second held node with the same two switches (xr2 on AZ, xrs on ZERO, each 0.42/0.5 like xh2 and xcs) and the same 87 um MIM capacitor to VWE. NGR sits on VWE while the loop zeroes, and both nodes leak alike once held, so the difference, which is the correction, stays while both walk. Both then walk to VSS. With both forced there, WE read -2.12 / +1.85 mV at tt, -3.07 / +0.92 mV at ss_cold and +1.00 / +4.96 mV at ff_hot: at the bottom the nulling pair's gates are 0.6 V under its drains (F1 and F2, near 0.6 V), the pair sits in deep triode with TN 1 to 3 mV above F1 and F2, and it shorts F1 to F2, which moved WE by 3 mV at ff_hot. 4.96 mV against 5 is no margin, so this cut was not kept.

## Fix: both nodes walk up

Each node also carries a P+ diffusion in an N-well on AVDD: a pfet_01v8 with its gate, source and drain on the node (junctions only); the same device with its gate on AVDD added gate-induced leakage of several hundred fA at 0.05 V. By the kit's models at the operating point (gmin 1e-18, 0.55 V), one 0.42 um NMOS diffusion on a node draws 0.65, 0.017 and 71 fA at tt, ss_cold and ff_hot, and a W = 4 device supplies 5.1, 0.13 and 603 fA, a W = 8 device 9.6, 0.24 and 1131 fA. Walking up, the nulling pair stays in saturation until its tail (xtn) leaves it, and then steers less and less until it carries nothing: the correction ends at none and WE at OTA2's raw offset.

The first version of this fix (W = 4 on NG and on NGR) met every row of blk_ota2, but its clean-clone CI run (commit 1798097) failed handover_charge_100n at ss_cold (0.280 pC against 0.25; 0.131 on commit 1af6fa7) and moved the other charge rows the same way (1 uA 0.93 pC from 0.75, 10 uA 3.28 pC from 3.11; 100 nA conversion 0.66% from 0.27% at ss_cold). The cause was xr2's channel charge as AZ falls: it lands on NGR's 15 pF, while NG's switch xh2 sits in the tee and leaves little on NG, so the held correction moved by about 2 uV at WE at every corner (blk_ota2's residual at tt: -1.17 and +0.33 uV against -3.22 and -1.76 on commit 1af6fa7). A zero resistor in front of NGR as in front of CAZ did not change it (0.288 pC at ss_cold). Bisecting with blk_ota2 at tt: with NGR tied to VWE through 1 ohm, 0.9 uV of the shift was left, and moving the leak device from NG to CAZ, behind the zero resistor, took it away; a dummy on NGR took the rest.

So the circuit now has:
- a half-size dummy xrdm on NGR (0.42/0.25, source and drain on NGR, gate on AZ_N), which takes back xr2's charge;
- xcd, an off 0.42/0.25 device on CAZ (gate on VSS), so that CAZ and NGR each carry four NMOS diffusions of the same size (0.14, 0.003 and 0.28 pA at tt, ss_cold and ff_hot);
- the leak devices at W = 8 (3.5 to 4 times the four diffusions at every corner, about 60 mV/s up at ff_hot), the storage side's on CAZ behind the zero resistor, so that NG's own capacitance at the hold is as before.

With these, blk_ota2's residuals are within 0.4 uV of commit 1af6fa7's at tt, ss_cold and ff_hot, and the convert bench (scratch configuration, range rule) gives the double layer's charge at the first integration clock as 0.100, -0.151 and 0.162 pC at 100 nA (0.112, -0.131 and 0.181 before), -0.786, -0.763 and -0.568 pC at 1 uA, and -3.14, -2.67 and -2.98 pC at 10 uA (tt, ss_cold, ff_hot).

Runs of the circuit as committed (`signoff sim`, schematic of OTA2 with the extracted core):

- we_held_at_rail's bench, both nodes at AVDD, at tt, ss_cold and ff_hot, each at 1.7 and 1.9 V and at 0 and 70 C (twelve points): 1.98 to 2.05 mV, the forced offset itself.
- Eight mismatch samples at ff_hot with no forced offset (sixteen copies): -1.21 to +1.08 mV.
- A run of 100 s awake with the junctions alone moving the nodes (gmin 1e-15, forced +-2 mV) at ff_hot, ff at 1.7 V and 70 C, ss at 1.7 V and 70 C and tt at 1.9 V and 70 C: NG and NGR walk up together from 0.55 and 0.50 V; WE stays within 0.25 mV of its zeroed value for the first 10 s, then settles at the forced offset by 20 to 25 s (largest |WE - VWE| over each run 2.02, 2.01, 2.02 and 2.01 mV); both nodes end 12 mV under AVDD.
- ota2_drift at ff_hot: 0.104 mV/s (0.42 on commit 1af6fa7). At ss_cold the one-second run still reads 1.81 mV/s with +2 mV forced, as before the change, so that drift is not the storage node's leakage (listed as drift_ss_cold).
- OTA2's residual, park step and zero time at the three corners as before within 0.4 uV, 0.05 mV and 0.01 us (zero time 8.97 us at ss_cold).
- OTA2's zero at the cold crossing (ss, 1.7 V, 0 C, low passives, thold = 40u): 9.23 us (9.23 us on commit 1af6fa7 in the same scratch configuration).

The figures of every row are those of the clean-clone CI run named in the README. Cost: a second 87 um square MIM capacitor, four small devices and two leak devices.

## Benches that hold the correction

loop_conveyor and noise_conveyor pin NG and now NGR at their auto-zero levels through a 1e12 H inductor each, so that the held operating point keeps the correction. zero_noise takes the held voltage as CAZ against NGR. The wake bench's storage preset sets NGR with CAZ.
