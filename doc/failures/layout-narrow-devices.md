# layout: vias on narrow and short devices

The first drawn bandgap had 235 Metal1 spacing, 56 Metal2 spacing and 56 Via1 spacing errors, all on devices narrower than 0.5 um. On a 0.3/0.13 um switch the lower gate contact sits 0.37 um below the middle of the drain and source stripes, so a Via1 on the gate and one on a stripe end up 0.18 um apart against the 0.22 um that Via1 spacing needs, and their Metal1 pads come within 0.15 um against 0.18 um. Narrow long devices (0.15/30 um, 0.3/1 um) had the same conflict between the stripe pads and the gate contact bars, and their stripes alone were below the Metal1 minimum area.

We lay Metal1 pads across each Via1 and Metal2 pads along it, and add Metal1 to each short upper gate contact. A device narrower than 0.5 um has its stripe vias moved 0.45 um out to the sides on Metal1 straps, with its guard ring moved out to clear them. At 0.15 um the kit generator's own gate contact comes 0.145 to 0.175 um from the stripes, which fails Metal1 spacing whatever is drawn around it, so no device is narrower than 0.3 um and the schematics follow that.

The ladder's switch slice (cells/dac_switch.sch), drawn later with the same device procedure of layout/common.tcl, keeps its 0.15 um devices and passes the kit's DRC deck with zero errors in signoff/dac_r2r.toml (clean-clone CI run of 096ba06). The cause of the difference from the first bandgap was not traced, and the bandgap keeps its 0.3 um minimum.
