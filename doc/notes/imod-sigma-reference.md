# Modulation-current sigma at the 1% row

## Symptom

After the error amplifier went into vd_ocl, the whole sign-off run gave imod_high_max_sigma 1.015% at tt against its 1% limit, where the run before had 0.908%. The four imod ends stayed inside their limits in every sample.

## Cause

The samples are a fresh draw whenever devices are added to the netlist, so the two runs are two draws of 30 from the same spread, and a 30-sample sigma scatters by about 13%. The spread itself sat too close to the limit. The sizing report (`python3 -m sizing`) put it at 0.95%, made of the vd_bias master (21 um2, 0.73%), the PMOS mirror (0.37%), the 32-finger copy that feeds it (96 um2, 0.34%) and the 4-finger reference in vd_out (96 um2, 0.34%).

## Fix

The copy in vd_bias is 64 master fingers and the reference in vd_out 8 tail fingers, both at the same finger current, so the reference carries 914.3 uA and the tail ratio is unchanged. The sizing report now gives 0.89%, and `signoff sim signoff/weyvcseldrive.toml imod --corner tt --samples 30` gave 0.79% (high_max) and 0.69% (low_min). The drawn vd_out still passes DRC and LVS (`signoff run signoff/vd_out.toml`). The master remains the largest part. It can only grow with its finger count, which IREF fixes, so a further cut needs the master at a higher current than IREF.

## Draw after the uneven output pair

The output pair of vd_out went to 24 and 20 fingers (note pwd-ss-hot-mismatch, attempt 4), which gives another fresh draw. `signoff sim signoff/weyvcseldrive.toml imod --corner tt --samples 30` then read 1.033 % (high_max) and 1.010 % (low_min), over their 1 % limits, with every end inside its own limit. To separate the draw from the design, we reran the same 30 sample decks (scratch copies, same netlist order and so the same draw) with the gates of four OUTP fingers tied to VSS, which puts the pair back to 20 and 20 working fingers. They read 1.040 % and 1.010 %, so the wider OUTP device adds nothing to the spread, and the miss is the draw. The sizing report still puts the spread at 0.89 %, and the 13 % scatter of a 30-sample sigma leaves about one draw in six above 1 %. The cure is the one named above, a master in vd_bias at a higher current than IREF, because the master is the largest part.

## Larger mirror fingers in vd_bias

The master current is fixed by IREF, so its area can only grow through the finger itself. Every ratio-setting mirror finger in vd_bias (the master, the copy for the PMOS loop, the DAC segments and the output-tail copy) went from 3 um by 1 um to 4.5 um by 1.5 um. The W/L and so the current per finger are unchanged, and every ratio is still a finger count. The base mirror is now two instances of 140 fingers, because 280 fingers of 4.5 um would pass the 1.01 mm top of the widest model bin.

While sizing this we found two terms missing from the sizing report:

- The PMOS loop returns an eighth of the master current into IREF, so an error in that loop moves the master current by 1/7 of it. With the L = 0.5 PMOS devices and the 9 um2 copy mirror this was 0.36 %, the second largest share.
- The PMOS pair share was read at the peak gm/ID of the table (a descending interpolation), which gave 0.37 % where its operating point gives 0.23 %.

With both corrected, the old circuit comes to 0.88 %, close to the three draws recorded above. The PMOS loop devices (xpmos_diode, xpmos_vcas, xpmos_nbref) now run at L = 1 with twice the width, which keeps their W/L. xpmos_vcas needs less widening at that length (2.5 % instead of 7 %) to return 14.3 uA, and the master then carries 114.34 uA at tt and 114.06 to 114.57 uA over the corners (operating point, schematic).

The sizing report now gives 0.65 % for the high range and 0.66 % for the low range:

| Share | Old | New |
|---|---|---|
| master mirror | 0.68 % | 0.46 % |
| PMOS loop | 0.36 % | 0.26 % |
| output-tail copy | 0.24 % | 0.16 % |
| PMOS output pair | 0.23 % | 0.23 % |
| vd_out reference | 0.24 % | 0.24 % |
| total with the segments | 0.88 % | 0.65 % |

`signoff sim signoff/weyvcseldrive.toml imod --corner tt --samples 30 -j 3 --out build/imod/imod30` (cores extracted) then read 0.674 % (high_max) and 0.619 % (low_min). Every end stayed inside its limit in every sample (high_max 8.50 to 8.76 mA, low_min 2.74 to 2.81 mA).

The mirror gates on IREF grew from about 8 pF to about 18 pF, which slows the master. The other vd_bias rows on `signoff sim signoff/weyvcseldrive.toml ibias ibias_pmos bias_step --corner tt,ss_cold,ss_hot,ff_hot,ff_cold --samples 0 -j 3 --out build/imod/bias5` (vd_out extracted):

| Row | Worst value | Corner | Before |
|---|---|---|---|
| bias_error | 0.18 % | ff_hot | 0.56 % |
| iref_pin | 0.811 V | ss_cold | 0.83 V |
| bias_error_pmos_source | 0.55 % | ss_hot | 0.90 % |
| bias_master_overshoot | 1.34 % | ss_hot | 0.61 % |
| bias_master_settle | 211 ns | ss_hot | 67 ns |

Further runs, all with the cores extracted:

| Row | Worst value | Run |
|---|---|---|
| bias_error_mismatch | 1.68 % (ff_cold sample 17), was 2.57 % | `signoff sim signoff/weyvcseldrive.toml ibias --corner tt,ff_cold --samples 30 -j 3 --out build/imod/ibias30` |
| imod ends | high_max 8.548 mA and low_max 4.314 mA (ss_cold), high_min 5.585 mA and low_min 2.809 mA (ff_hot) | `signoff sim signoff/weyvcseldrive.toml imod --corner tt,ss_cold,ss_hot,ff_hot,ff_cold --samples 0 -j 3 --out build/imod/imod5` |
| off_share | 0.84 % (ff_hot) | same run |
| startup | 0 bits at every corner | `signoff sim signoff/weyvcseldrive.toml startup supply ibias --corner tt,ss_cold,ss_hot,ff_hot,ff_cold --samples 0 -j 3 --out build/imod/startup5` |
| startup_bias | 0.17 % (ss_cold) | same run |
| budget_bias | 1.984 mA at tt, unchanged | same run |

`signoff run signoff/iref_crossing.toml` ended in SIGNOFF PASS.

The planted BIAS2 fault (tests/faults/bias2_half_width.patch) was rebased on the new mirror line and still fails bias_error, 14.2 % at tt (`signoff sim signoff/weyvcseldrive.toml ibias --corner tt --samples 0` on a patched copy).

The settling is now the closest of these rows to its limit (300 ns). It is set by the mirror gates on IREF, so a further growth of the fingers would need that node driven harder first.
