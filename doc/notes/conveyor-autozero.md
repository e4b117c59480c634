# Conveyor: OTA2's auto-zero loop

OTA2 is zeroed at every wake. While the strong tie holds WE on VWE, OTA2's output OUT is parted from Mf's gate and an auxiliary pair compares OUT with the park voltage PK. Its output current charges a 15 pF storage capacitor behind a 72 kohm zero resistor, and the storage node drives a nulling pair in OTA2's folding nodes. The loop settles with OUT at PK and with a correction that cancels OTA2's own offset and the tie's drop. The controller releases the storage from its reset as it leaves its power-down state (ZERO_N), holds the correction half a clock before the hand-over (AZ_N), and OUT then joins the parked gate.

The figures in this note come from scratch decks built on conveyor_amp as it stood at each step, run at the corner named (blk_ota2's wake sequence, PD falling at 5 us, the storage released 2 us later as it then was, forced offsets of +2 and -2 mV in series with OTA2's WE input). The decks were not kept.

## The loop as first drawn

The first cut had no zero resistor. OUT is a high-impedance node, so OTA2 is an integrator inside the loop, and the storage capacitor is a second one. The loop gain, broken at the auxiliary pair's input, crossed 0 dB at 0.9 MHz with -6 deg of margin at tt. The zero resistor in series with the storage capacitor gives the loop a zero near 1e6 rad/s, a quarter of its crossover.

The nulling pair was first a 0.42/48 um pFET stack in strong inversion, chosen to give a nulling ratio of 130 with a 2.5 mV range. Its transit time put a pole near 1 MHz, which cost the loop another 60 deg between 300 kHz and 1 MHz. A short pair fixed the phase.

## Acquisition

With the loop stable in small signal, the zero still took 11 to 14 us after PD fell to settle within 5 uV for a forced +2 mV (tt). Two things made it slow:
- the auxiliary pair ran as soon as IB2 came up, while OTA2's output stage was still starting, and integrated OUT's start-up swing onto the storage node. The auxiliary pair's tail is now mirrored from OTA2's load gate X1, which is held high in power-down, so the pair only runs once OTA2's output stage carries current. With that, the storage node needs no reset beyond the power-down state, and ZERO_N releases it at once;
- OUT runs to a rail whenever the correction is more than a few tenths of a millivolt off, the auxiliary pair then saturates, and the slow return of OUT from the rail made the correction overshoot by about 1 mV at the input. A clamp of two body-on-gate lvt devices now holds OUT within about 0.2 V of PK while auto-zeroing. It carries nothing at the null.

## Drift and the bias

Held, the storage node leaks through the junctions of its two switches. At ff_hot its drift at WE was 2.2 mV/s with ngspice's default gmin of 1e-12 S, and 0.25 mV/s with gmin at 1e-15 S, so the default gmin alone was most of it (the tool notes warn about this). blk_ota2 sets gmin to 1e-15 S.

With the nulling pair in strong inversion, the held correction followed the bias current as the square root while the offset it cancels follows it linearly. After a wake IB2 kept moving by a few percent for about 100 us (see the note on the bias filter at wake), and the offset left at WE drifted by 8 to 11 uV. The nulling pair now runs in weak inversion, like the main pair, so both follow IB2 alike. Its ratio to the main pair is 24 to 37 over the corners and its full range about 3 mV at WE.

## Numerical noise

At ngspice's default reltol of 1e-3 the storage node jittered by half a millivolt from step to step, which is 10 to 20 uV at WE and as large as the residual being measured. blk_ota2 runs at reltol 1e-4. At 1e-5 the operating point at ss_cold failed and silently became a transient one, from which the bias block never started.

## A variant that was not kept

We also tried zeroing with OUT already on the parked gate, the park diode acting as OTA2's load, and the auxiliary pair comparing PK with a sample of itself taken before OUT joined. It removes the loop's second integrator, but the park replica then had to run at 10 nA to give OTA2 enough gain, and at that current the sampling capacitors kept PK from settling before the sample (PK was still 0.3 V low 2 us after PD fell, tt).
