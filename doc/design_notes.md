# Design notes

Each entry is a design failure met while building Leodub, with its cause and the fix. Entries that
say "open" are not fixed yet and stand in `signoff/pending` where a row depends on them.

## Channel

- A dielectric loss with a fixed C and G = 2 pi f C tan(delta) is not causal, so the pulse started
  before the flight delay and no stable pole fit followed it. The stripline and twinax now use a
  wideband Debye permittivity, which gives the same G in band.
- With S22 kept behind the delay line, the data to be fitted was not passive (largest singular value
  1.011 at 15 MHz). S22 is fitted as zero. The model's SDD22 is below 0.013 above 1 GHz, so a
  matched receiver sees almost none of it.
- The vector fit took 22 s to 46 s when BLAS used every core of a busy machine. The package and the
  tests pin BLAS to one thread before numpy loads, and the fit takes about 2.5 s.
- An evenly spaced fit grid left errors of 0.02 at low frequency. The grid is logarithmic up to
  1 GHz and fine above.

## Lane measurement

- The far-end eye was first scanned from a fixed start phase over one UI and taken as periodic. A
  sampling phase one UI later belongs to the next symbol, so an eye that straddled the scan's start
  was measured at half its width. The scan now runs from -UI/2 to +UI/2 about a blind centre, and
  an eye that reaches the edge of the scan fails the measurement.
- Decisions were first taken at the phase of the data-aided eye. One wrong symbol closes the
  data-aided eye, which then moved the sampling phase and turned 2 errors into 25. Decisions are now
  taken at the blind centre, where |y| splits best into two levels, as a receiver would.
- A tap pulse run at a 1 ps step took 2 minutes. At a 5 ps step it takes 30 s, and the far-end
  pulse differs by at most 0.24 mV of a 166 mV peak.

## Output stage and bias

- `m=` on a subcircuit instance does not scale this kit's HBTs, because the npn13G2 and npn13G2v
  subcircuits take no `m`, and ngspice replaced an inner device's explicit `m` with the instance's
  instead of multiplying. A tap_dac at m=5 gave 2.7 mA instead of 10 mA. Every inner device is now
  m=1, multiplicity is drawn as fingers, and HBT cells are never instanced with `m`.
- The sign switch of tap_dac at 16u/0.13u dropped 0.29 V at 2 mA, because its source sits at 0.3 to
  0.5 V with body effect. It is 80u with 16 fingers and drops about 0.1 V.
- With a fixed rppd divider in front of the predriver pair, its tail had only 0.19 V at cold. The
  bottom resistor is rhigh (-2300 ppm/K), so the divider drops 0.19 of the follower level at 105 C
  and 0.14 at -20 C. The cold tail has 0.254 V and the slow Vbc is 0.224 V.
- The predriver's high level sat at VCC - 1.03 V at tt because the main quad's base current also
  flows in the common-mode resistor. R7 was cut from 679 to 626 ohm.
- A unit tail carried 93 uA at Vds 0.4 V against the diode's 0.52 V. The bias output PMOS is 7 %
  wider than its mirror. The unit still spans 91 to 107 uA over corners.
- Open: the tap collectors add about 150 fF to each pad against a share of 110 fF, so the pad node
  is 396 fF at tt and 414 fF at slow against the 380 fF budget. npn13G2v's fT falls steeply above
  about 1.5 mA per unit of emitter, which sets the device size.
- Open: the main predriver reaches only about 0.2 V of its 0.3 V swing in a single-UI pulse,
  because the main quad presents about 320 fF behind a 214 ohm load.
- Open: the predriver high level spans VCC - 0.875 V (cold) to VCC - 1.009 V (slow), because the
  rppd corner and the bias spread do not track.
