Power-up records and crossings
==============================

These runs lie outside CI. Each table gives the command that made it. In
every run here ref_core and follower are their extracted layouts, and
startup, vtoi and dist_mirror are schematics. A power-up is judged from the
moment the supply last reaches its final value (the ramp's end). Settling is
the time after that moment until VREF stays within 1% of its final value.
The release is the last time DIS rises through half the supply, and its
fraction is the lower of VREF_CORE and S at that moment over their final
values.

Ramp rates
----------

``make ramps`` runs ``signoff sim -j 4 signoff/majolica.toml ramp_record``
at the four locked corners, each ramp taking the given time from 0 V to the
corner's supply.

.. list-table::
   :header-rows: 1

   * - Corner
     - Ramp
     - Release (ms)
     - Release fraction
     - Settling after the ramp (ms)
   * - tt
     - 10 us / 100 us / 1 ms / 10 ms
     - 0.167 / 0.222 / 0.744 / 5.80
     - 0.94 / 0.94 / 0.89 / 0.60
     - 0.455 / 0.420 / 0.042 / 0
   * - ss_cold
     - 10 us / 100 us / 1 ms / 10 ms
     - 0.626 / 0.655 / 1.21 / 7.27
     - 1.27 / 1.27 / 1.25 / 0.88
     - 1.48 / 1.42 / 1.09 / 0
   * - sf_cold
     - 10 us / 100 us / 1 ms / 10 ms
     - 0.257 / 0.333 / 1.10 / 8.21
     - 0.94 / 0.94 / 0.94 / 0.93
     - 0.643 / 0.628 / 0.494 / 0
   * - ff_hot
     - 10 us / 100 us / 1 ms / 10 ms
     - 0.071 / 0.113 / 0.515 / 4.93
     - 0.64 / 0.65 / 0.68 / 0.63
     - 0.288 / 0.241 / 0 / 0

A release fraction above one means that VREF_CORE overshoots while the core
kick runs, which it does at ss_cold. The circuit starts at every rate and
corner. After a fast ramp the settling is bounded by the startup row (2 ms
from the start of a 100 us ramp), and at ss_cold it takes up to 1.48 ms
after a 10 us ramp.

Paused ramps
------------

The second line of ``make ramps`` holds a 1 ms ramp for 3 ms at a level
below the operating range. The rows ramp_pause_settle and
ramp_pause_release judge the same pause on the 10 ms ramp in CI.

.. list-table::
   :header-rows: 1

   * - Corner
     - Pause at 0.6 / 0.9 / 1.2 / 1.5 V: release fraction
     - Settling after the ramp (ms)
   * - tt
     - 0.91 / 0.71 / 0.90 / 0.90
     - 0.019 / 0 / 0 / 0
   * - ss_cold
     - 1.24 / 1.25 / 0.95 / 1.25
     - 1.08 / 0.92 / 0 / 0
   * - sf_cold
     - 0.94 / 0.94 / 0.82 / 0.93
     - 0.488 / 0.486 / 0 / 0
   * - ff_hot
     - 0.65 / 0.66 / 0.68 / 0.68
     - 0 / 0 / 0 / 0

At ss_cold with the pause at 0.6 or 0.9 V, the start-up releases at 4.19 and
4.07 ms, after the ramp has ended at 4.0 ms, and VREF settles 1.08 and
0.92 ms after that end. That is longer than the 0.5 ms that the paused-ramp row asks on the
10 ms ramp, and within the 2 ms of the startup row. No pause leaves the
circuit stuck.

Stalled ramp and brown-out
--------------------------

``make stalled`` runs a 100 us ramp held at 1.2 V for 1 ms, and
``make brownout`` drops a running circuit from its corner's supply to 0.6 V
for 200 us with 10 us edges (``signoff sim -j 4 signoff/majolica.toml
ramp_record`` and ``brownout``).

.. list-table::
   :header-rows: 1

   * - Corner
     - Stalled: release fraction
     - Stalled: settling (ms)
     - Brown-out: release fraction
     - Brown-out: settling (ms)
   * - tt
     - 0.92
     - 0
     - 0.89
     - 0.152
   * - ss_cold
     - 0.95
     - 0.734
     - 1.24
     - 0.771
   * - sf_cold
     - 0.94
     - 0.535
     - 0.97
     - 0.145
   * - ff_hot
     - 0.70
     - 0
     - 0.83
     - 0.100

At ss_cold the circuit rides through the brown-out without a new release
(its last release is the one at power-up, 0.65 ms), and VREF is back within
1% 0.77 ms after the supply returns. Every case recovers.

Crossings
---------

``make crossings`` runs ``signoff run -j 4 signoff/crossings/crossings.toml``,
each block's shortest bench at four crossings that the specification's
ranges allow. Both low-supply crossings and the ss crossing with low
passives use 1.62 V, and the ff crossing with high passives uses 1.98 V.
The run ended in SIGNOFF PASS.

.. list-table::
   :header-rows: 1

   * - Row
     - ss, 1.62 V, 0 C
     - ff, 1.62 V, 70 C
     - ss, res and cap low, 70 C
     - ff, res and cap high, 0 C
   * - function (at most 40 %)
     - 12.1
     - 6.35
     - 22.6
     - 22.7
   * - startup (at most 2 ms)
     - 1.32
     - 0.419
     - 0.398
     - 0.666
   * - tc (at most 200 ppm/C)
     - 48.8
     - 21.8
     - 48.5
     - 22.6
   * - pm_follower (at least 50 deg)
     - 64.6
     - 85.3
     - 82.9
     - 79.0
   * - pm_vtoi (at least 50 deg)
     - 81.5
     - 87.5
     - 82.5
     - 80.5
   * - compliance (stretch, at most 2 %)
     - 0.053
     - 0.457
     - 0.190
     - 0.008

Nothing stopped working at the crossings, so no row was added for them.
