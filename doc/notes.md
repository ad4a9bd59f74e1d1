# Design notes

## Design failures

- **Cascode on both pair devices.** The first core cascoded m1 as well as m2. At 125 C vbn falls to 0.16 V, which
  cannot hold m1 and its cascode both in saturation (4 Vt is 0.14 V there), and Ibase rose 4 % from 27 to 125 C.
  We dropped the 1x-side cascode and stacked the cascode bias diode mda on m1 instead.
- **Cascode bias too low.** With mda at the current density of mc2, the drain of m2 sat only 20 mV above vbn and m2
  left saturation at 125 C (60 mV of drain), so Ibase fell 3 % there. A weaker mda (1/1) lifts that drain to about
  vbn + 80 mV, and Ibase at typical moves by less than 1 % from -40 to 125 C (scratch core runs, schematic).
- **Start-up pull-down too strong.** A single 0.15/20 NMOS was meant to sink tens of nA, but the long-channel
  threshold is low and it carried 1.2 uA. The injector never released and the output doubled to 21 uA. The pull-down
  is now a stack of four 0.15/40 devices (about 0.15 uA) against a four-unit sense copy of 0.65 uA. This slip is kept
  as the planted fault tests/faults/startup_pulldown.patch.
- **Injector leaking into vcn.** The first injector (2/1) leaked 1.6 nA at fast and 125 C with 1 V across it,
  above its 1 nA budget, and that current lands in the core. A 1/2 device leaks 0.5 nA there and still drives 2 uA
  from a 0.7 V supply at slow and cold (scratch device runs, schematic).
- **Sink bypass drawn as a diode.** The MOS capacitor on vsn had its drain on vsn, which made it a wide diode in
  parallel with the reference, and vsn fell to 0.15 V so the sink units carried almost nothing. Its drain and source
  now go to vss.
- **Main device starved at low supply.** The first cascode bias diode (0.5/3) put x within 0.17 V of vdd at the
  slow corner. A 0.3/8 diode gives about 0.3 V across the main device.
- **False supply spike in start-up.** Starting the transient with uic gave a 559 uA supply spike at the first time
  point, from device charges that do not match the all-zero state. The deck now takes the operating point at zero
  supply, which is the zero initial state, and the spike is gone (23 uA peak at typical). Both figures come from
  `signoff sim signoff/tektrimref.toml startup --corner typ` on the schematic.

## Open points

- The decoder leaks 1.1 nA at typical and 27 C, inside its 10 nA budget, but 160 to 270 nA at fast and 125 C
  (scratch ngspice run of the mapped netlist). One kit inverter alone leaks 5 to 15 nA there, so no mapping meets
  10 nA hot. The supply limit of the specification is set at typical only.
- The sink units run about 8 % strong against the source units, because the sink reference copy sees 0.85 V across it
  while the main device sees 0.35 V. The negative steps are about 1.7 % against 1.56 % on the positive side, inside the
  10 % ratio budget (scratch whole-circuit DC runs at typical and the steps bench at typical, schematic).

## Bench run times

CPU time of one run of each bench at one corner and one sample, on one thread of this machine (schematic):

| Bench | One run | Runs in the sign-off |
|---|---|---|
| trim | about 1.2 s | 123 (function rows and trim_27c) |
| trim_range | about 8 s | 3 |
| steps | 24 s | 120 |
| compliance | 1.2 s | 3 |
| startup, 10 us ramp | 31 s | 7 |
| startup, 1 ms ramp | 17 s | 7 |

The whole `signoff run signoff/tektrimref.toml` took 10 minutes of wall time and 69 minutes of CPU time on 8 cores,
the planted fault included, and a whole .ci/run on a clean clone took 473 to 506 s. The steps bench holds most of it, because each of its 32 operating points starts from the
node sets again. `itl1=1000` in the simulator options came in after one mismatch sample failed its operating point
at code -8 (typical, 1.08 V, -40 C), and it lengthened the steps run from about 10 to 24 s.
