# vdmeasure

We measure the eye of the laser current after every pattern bench. The bench writes its transient with `wrdata wave.txt i_laser vdiff psupply`, and `python3 -m vdmeasure` reads it and prints one `name = number` line per figure. The units are part of the names.

```
python3 -m vdmeasure --wave PATH --pattern pattern16|prbs7|prbs15 --rate 2.5e9 [--t0 1e-9] [--figures a,b]
    [--targets laser.txt] [--plot eye.png]
```

When `--wave` is left out, the file is `$SIGNOFF_DIR/wave.txt`. The command is run from the repository root.

## Waveform file

ngspice writes a time column before every vector, so a line holds six numbers. The time step is not uniform, so every average is trapezoidal over the samples.

| vector | unit | meaning |
| --- | --- | --- |
| `i_laser` | A | laser current, high for a one |
| `vdiff` | V | v(inp) - v(inn) at the chip inputs |
| `psupply` | W | supply power, positive |

The reader in `wave.py` also takes a file with only the first pair of columns, for library use when neither average is asked for. The command always needs all three vectors.

## Stimulus

The source sits at its midpoint until `--t0` (1 ns), and bit k then occupies t0 + k UI to t0 + (k + 1) UI. `patterns.py` holds the bit lists that the benches use for their sources, and `python3 -m vdmeasure.patterns NAME --rate R --t0 T --edge E --high H --low L --mid M` prints one side as an ngspice `pwl(...)` on one line. The other side is the same call with high and low swapped.

| pattern | sent bits | judged bits |
| --- | --- | --- |
| `pattern16` | `1111000010100110` twice | 16 to 31 |
| `prbs7` | the last 16 bits of the period, then one period | 16 to 142 |
| `prbs15` | the last 16 bits of the period, then one period | 16 to 32782 |

The PRBS7 register is x^7 + x^6 + 1 and the PRBS15 register x^15 + x^14 + 1, each seeded with all ones. The bit leaving the register is sent, so a period opens with its seed ones. The lead-in runs straight into the period.

## Timing lock

The driver delay is first found by correlating the mean-removed laser current with the ideal bit sequence. Each judged transition is then matched to the nearest threshold crossing of its own direction within half a UI, and the delay is moved until the mean crossing offset is zero. The eye centre of a bit lies half a UI after its shifted boundary. The one and zero levels are the means of the current at the eye centres of the judged ones and zeros, and the threshold is their midpoint.

If the correlation peak is negative, the current is inverted against the pattern and every judged bit would read wrong. This is reported as an error.

## Figures

| figure | definition |
| --- | --- |
| `bit_errors` | judged bits whose eye-centre sample lies on the wrong side of the threshold |
| `dj_ps` | max - min of the crossing offsets of the judged transitions |
| `eye_pct` | lowest one minus highest zero within +-5% UI of each eye centre, as a share of one - zero (negative when closed) |
| `pwd_ps` | abs(mean rising offset - mean falling offset) |
| `rise_ps`, `fall_ps` | mean 20% to 80% time of the edges after at least four equal bits |
| `power_mw` | mean supply power over the judged bits |
| `pin_mean_mv` | mean differential pin voltage over the judged bits |
| `amplitude_ma` | one - zero |
| `latency_ps` | driver delay after the phase lock |
| `one_ma`, `zero_ma` | the one and zero levels |
| `mean_ma` | mean laser current over the judged bits as received: the judged window delayed by the latency and moved back by half a UI, so that both ends lie on eye centres |
| `split_ma` | Imod * Rback / (Rback + Zlaser), Zlaser = Rs + n Vt / `mean_ma` at the run's temperature |
| `mean_error_pct` | (`mean_ma` - (IBIAS + IMOD / 2)) / (IBIAS + IMOD / 2) |
| `swing_error_pct` | (`amplitude_ma` - `split_ma`) / `split_ma` |

The last three figures need `--targets`, a file of `name = value` lines written by the bench: `bias_ma` and `imod_ma` (the programmed currents), `rback_ohm` (the corner's back-termination), `laser_rs_ohm` and `laser_n` (the laser equivalent) and `temp_c`. A missing key or a value that is not a number is an error.

The power and pin averages use the judged bits as sent, not delayed by the driver. The lead-in repeats the end of the judged bits, so the delay only rotates the same bits through the window.

The default sets are:

- `pattern16`: bit_errors, rise_ps, fall_ps, pwd_ps, power_mw, pin_mean_mv, amplitude_ma
- `prbs7` and `prbs15`: dj_ps, eye_pct, bit_errors, pin_mean_mv, amplitude_ma

`--plot` writes a 600 x 400 eye diagram of the judged bits, folded over two UI around the eye centre.

## Failures

Any problem ends the command with a non-zero status, one line on stderr and no figures at all. Examples are a missing, empty, truncated or garbled file, a value that is not finite, a waveform that ends before the pattern, a flat or inverted current, levels that are not separated and a missing crossing at a transition that a figure needs. A figure that cannot be measured is never printed as zero.
