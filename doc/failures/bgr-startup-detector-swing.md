# bgr_startup: detector output did not reach VSS

The first detector drove the arm switch and the release switch straight from the comparator output X. An NMOS-input pair can only pull its output down to the common-source node, which sits one VGS below the input (0.4 to 0.5 V), so "armed" was a level between the rails and both switches were half on. In a wake-up without PRE at ss, 1.08 V, -40 C, X sat at 0.5 to 0.6 V and the sink gate reached only 0.81 V, 100 ns after EN. With the pair turned the other way round, X sat at 0.51 V once the core ran, and the sink gate was still at 0.34 V after 10 us.

X now drives a PMOS common-source stage (MPY) loaded by a copy of the tail current, and an inverter makes the detector output DN. Both swing from rail to rail. The second stage draws current only while the sink is armed, because X is at VDD once the npn devices conduct.
