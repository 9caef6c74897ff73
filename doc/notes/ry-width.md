# RY drawn at a width the kit has

RY was 2.82 um wide and 92 um long. The kit's generator draws res_high_po only at its fixed
widths, so Magic drew and extracted it at 2.85 um and the match failed on the width.

Fix: RY is 2.85 um wide and 93 um long. The kit's model gives 10.487 kohm for it at tt against
10.487 kohm for the old size, so yr, vb_lo and the quad's bias are as before.
