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

Each node also carries a P+ diffusion in an N-well on AVDD: a pfet_01v8 of W = 4, L = 0.5 with its gate, source and drain on the node (junctions only). By the kit's models at the operating point (gmin 1e-18), one 0.42/0.5 NMOS drain junction on the node draws 0.65, 0.017 and 71 fA at tt, ss_cold and ff_hot, and the W = 4 device supplies 5.1, 0.13 and 603 fA, about four times the node's two NMOS junctions at each corner, so both nodes walk up together (0.46 pA net at ff_hot, about 30 mV/s). Walking up, the nulling pair stays in saturation until its tail (xtn) leaves it, and then steers less and less until it carries nothing: the correction ends at none and WE at OTA2's raw offset. A gate, source and drain on one node leave only the junctions; the same device with its gate on AVDD added gate-induced leakage of several hundred fA at 0.05 V.

Runs of this change (`signoff sim`, schematic of OTA2 with the extracted core):

- we_held_at_rail's bench, both nodes at AVDD, at tt, ss_cold and ff_hot, each at 1.7 and 1.9 V and at 0 and 70 C (twelve points): 1.98 to 2.05 mV, the forced offset itself.
- Eight mismatch samples at ff_hot with no forced offset (sixteen copies): at most 1.20 mV.
- The same bench with both nodes at VSS: up to 4.96 mV at ff_hot (above), which the leak devices keep the nodes away from.
- A run of 100 s awake with the junctions alone moving the nodes (gmin 1e-15, forced +-2 mV): at ff_hot NG and NGR walk from 0.55 and 0.50 V to 1.889 V, WE stays within 0.25 mV of its zeroed value for 30 s and then settles at the forced offset within 15 s (-1.98 and +2.02 mV); the largest |WE - VWE| over the run is 2.02 mV. ff at 1.7 V and 70 C, ss at 1.7 V and 70 C, and tt at 1.9 V and 70 C end the same way (largest 2.01, 2.02 and 2.01 mV; both nodes end 11 mV under AVDD).
- ota2_drift at ff_hot: 0.070 mV/s (0.42 before). At ss_cold the one-second run still reads 1.81 mV/s with +2 mV forced, as before the change, so that drift is not the storage node's leakage (listed as drift_ss_cold).
- Unchanged within the runs' precision: OTA2's residual, park step and zero time at the three corners (zero time 8.97 us at ss_cold, 9.22 us at the cold crossing ss_cold_rc_low against 9.23 before), conveyor_stability (59.27 deg worst), the frozen sample at 100 nA (36.45, 30.15 and 46.81 uV against 36.42, 30.13 and 46.76; NGR's own kT/C adds under 1 uV at WE), the wake at ff_hot and 10 uA (we_dev 2.63 mV, wake 16.70 us), the conversion at ff_hot, 10 uA, M = 32 (0.29%).

Cost: a second 87 um square MIM capacitor, two minimum switches and two leak devices. The whole CI run of the change gives every row's figure.

## Benches that hold the correction

loop_conveyor and noise_conveyor pin NG and now NGR at their auto-zero levels through a 1e12 H inductor each, so that the held operating point keeps the correction. zero_noise takes the held voltage as CAZ against NGR. The wake bench's storage preset sets NGR with CAZ.
