# Gain stages: gm/ID depends on the finger width through the model bins

## Symptom
A unit pair of two 2.5 um fingers gave a stage gain of 1.09 where two 3.5 um fingers gave 1.87 at the same tail current and load (unit-stage deck, tt, 0.7 mA).

## Cause
The kit's nfet_01v8 is binned by width. The 2.5 um fingers fall into a bin with a threshold of 0.82 V against 0.77 V, and gm/ID at the same current density drops from 8.9 to 5.5 S/A. The finger widths from 3 to 5 um gave gm/ID of 7.5 to 8.9.

## Fix
Every stage and the replica use 4 um fingers only, so they share one bin and the replica tracks the stages over the corners.
