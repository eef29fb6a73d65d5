# Modulation-current sigma at the 1% row

## Symptom

After the error amplifier went into vd_ocl, the whole sign-off run gave imod_high_max_sigma 1.015% at tt against its 1% limit, where the run before had 0.908%. The four imod ends stayed inside their limits in every sample.

## Cause

The samples are a fresh draw whenever devices are added to the netlist, so the two runs are two draws of 30 from the same spread, and a 30-sample sigma scatters by about 13%. The spread itself sat too close to the limit. The sizing report (`python3 -m sizing`) put it at 0.95%, made of the vd_bias master (21 um2, 0.73%), the PMOS mirror (0.37%), the 32-finger copy that feeds it (96 um2, 0.34%) and the 4-finger reference in vd_out (96 um2, 0.34%).

## Fix

The copy in vd_bias is 64 master fingers and the reference in vd_out 8 tail fingers, both at the same finger current, so the reference carries 914.3 uA and the tail ratio is unchanged. The sizing report now gives 0.89%, and `signoff sim signoff/weyvcseldrive.toml imod --corner tt --samples 30` gave 0.79% (high_max) and 0.69% (low_min). The drawn vd_out still passes DRC and LVS (`signoff run signoff/vd_out.toml`). The master remains the largest part. It can only grow with its finger count, which IREF fixes, so a further cut needs the master at a higher current than IREF.

## Draw after the uneven output pair

The output pair of vd_out went to 24 and 20 fingers (note pwd-ss-hot-mismatch, attempt 4), which gives another fresh draw. `signoff sim signoff/weyvcseldrive.toml imod --corner tt --samples 30` then read 1.033 % (high_max) and 1.010 % (low_min), over their 1 % limits, with every end inside its own limit. To separate the draw from the design, we reran the same 30 sample decks (scratch copies, same netlist order and so the same draw) with the gates of four OUTP fingers tied to VSS, which puts the pair back to 20 and 20 working fingers. They read 1.040 % and 1.010 %, so the wider OUTP device adds nothing to the spread, and the miss is the draw. The sizing report still puts the spread at 0.89 %, and the 13 % scatter of a 30-sample sigma leaves about one draw in six above 1 %. The cure is the one named above, a master in vd_bias at a higher current than IREF, because the master is the largest part.
