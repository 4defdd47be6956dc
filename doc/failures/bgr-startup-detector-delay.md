# bgr_startup: slow bias node delayed the detector

With the second detector stage in place, the detector first changed state 0.3 us after EN at ss, 1.08 V, -40 C, although VA had passed the replica 50 ns after EN. The NMOS bias node NT starts from 0 V at every wake-up and fed the gates of five devices with L of 2 um, about 32 um² in all, from a floor current of about 40 nA. It took about 1.5 us to settle. The second stage's sink, at half the diode current, then let its output stay high for another 0.2 us.

Every device on NT now has W and L of at most 1.5 and 0.5 um (2 um² in all), the tail is four times the diode current while the sink is armed (MNTB, switched off by the detector), and the second stage's sink is twice the diode current. The detector now changes state about 0.1 us after EN at slow and 0.05 us at fast.
