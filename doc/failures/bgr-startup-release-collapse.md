# bgr_startup: sink cut at detection collapsed the core

## What failed

The first detector cut the sink as soon as VA passed the VBE replica. At that moment the sink had already driven the core past its operating point (VB about 0.2 V above VA), so bgr_opamp had turned its output device fully on. With the sink gone, GATE rose to within 0.3 V of VDD, VA fell from 0.65 to 0.08 V, and the op-amp lost its own tail and output sink, which are both set by VA. Nothing then pulled GATE down until the detector re-armed. In the wake bench at ff, 1.32 V, 85 C the core started, collapsed and restarted three times, and the settling time read 1.08 us at gain 2. At ss, 1.08 V, -40 C the same cut left VA at 15 mV for 0.3 us.

A slow release alone was not enough either. With a 38 uA sink the op-amp had to shed the same current from its output device during the release, its first stage slewed the Miller capacitor, and VB sat 25 mV below VA. VBG was 20% low for the whole ramp at fast.

## Fix

The detector now ends the sink through a current-limited pull-down (MNDL, as large as the bias diode), so the sink gate ramps down over about 0.4 us and the op-amp takes GATE over while it is still running. A ramp of about 150 ns, which the pull-down gave once the detector output swung from rail to rail, again let the core collapse and restart at slow, and VTH had not settled 6 us after EN. The sink was halved to W/L 1/8 (16 uA at slow, 20 uA at fast), which still moves GATE off VDD within 10 ns of EN. If VA falls back below the replica during the ramp, the detector re-arms the sink.
