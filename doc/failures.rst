Design failures
===============

Each entry is a failure met while the first transistor cut of the column was designed, with its cause and the fix that was made.

Nulling device too wide
-----------------------

The first MZ (w=12u, two fingers) gave R_Z·gm6 of 0.94 at tt, below the range of 1.0 to 2.0. The replica's diode and MZ had different finger widths, so their threshold and mobility differed. MZ was rebuilt from 22 fingers of 0.3 um, the width of the replica diode MZR, which put k at about 1.2.

Nulling resistance tracked poorly over corners
----------------------------------------------

With MZR at a lower overdrive than MZ, k spread from 1.13 to 1.31 over the four corners. MZR was sized for an overdrive of about 0.7 V, with the same finger width as MZ, and the spread fell to 1.16 to 1.22 (operating point of the unity-gain OTA, out at vref).

Loop benches voided by an output redirection
--------------------------------------------

A ``let`` with two ``>`` comparisons was read by ngspice as output redirection, and the run stopped with "ambiguous output redirect". The loop benches compare with ``gt``, ``ge`` and ``le``.

Figures lost between plots
--------------------------

A vector made in the operating-point plot (the reset gate's on-resistance, the supply level of the noise bench) no longer exists once an AC or noise analysis has made a new plot. Such values are kept in string variables.

Charge cancellation depended on the reset edge
----------------------------------------------

With a single inverter and the reset NMOS gated straight from the bench, the residual charge on x ranged from -1.2 to -8 mV input-referred over edges of 0.5 to 5 ns and the corners. A slow edge lets the OTA absorb most of the NMOS's charge while the dummy's charge lands fully on x. Reset is now buffered inside the cds cell: two inverters give the NMOS a fast edge, and a third makes reset_b after the NMOS is off. The PMOS went from 1 um to 0.5 um to cut its gate feedthrough. The residual fell to -0.14 to -1.4 mV.

Column line model did not converge
----------------------------------

Splitting the 2 pF column line with rppd segments gave a singular matrix at an inner node and r3_cmc vmax warnings. The bench part is one 2 pF cap_cmim.

Noise estimate over its limit
-----------------------------

The first OTA gave an estimate of 257.2 uV at tt and 85 C (signoff sim, bench noise), against 250 uV. Both phases were dominated by flicker noise of the input pair and the mirror, whose corner lies near 1 MHz in these devices.
