# layout: ladder path resistance read from a split via

The first print of layout/dac_r2r.tcl gave every leg 4.34 Ohm more to VREF than to VSS, which would have moved the carry by about 0.002 LSB. The wiring was alike. The script finds where the slice's tracks join its VREF and VSS trunks by the centre of each Via3 in the slice's .mag file, and Magic had stored the Via3 on the VREF trunk between the two rows as two rectangles, neither centred within 0.01 um of the trunk. The script then took the VREF track above the upper row, 15 um further along the trunk.

A Via3 now counts for a trunk when its piece lies within 0.15 um of it, half a trunk's width. Both paths then print alike, 12.12 to 19.96 Ohm from the MSB slice to the termination's.
