Discriminator thresholds under mismatch
=======================================

The discriminator has three thresholds on each side of the PFD zero. The pump's edge is the skew at
which the helper's pump first moves more than 1 fC, and sets the dead zone. The loss-of-lock flop
must set inside that edge, so that no skew that moves the pump goes unflagged. The activity flop must
set beyond it, or a helper parked at its edge keeps the flop set every cycle and the hand-over to the
SSPD never comes. We call the edge less the loss-of-lock threshold the loss-of-lock margin, and the
activity threshold less the edge the activity margin. Both must stay above zero on every die.

The sign-off holds both margins at its three corners. Its mismatch samples bisect the dead zone alone,
to hold the CI's time, so the margins had no figure per die. The design review (item V5) estimated
from the dead zone's spread that the 12 to 14 ps of nominal spacing may close on 0.5 to 6 % of dies.
This note gives all three thresholds on the ten fixed mismatch seeds at typical.

Run
---

``make thresholds`` runs the discriminator bench from ``bench/blocks.toml``, as the bench named
thresholds, with ``full_sweeps = 1``. The parameter lets a mismatch sample run every sweep that a
corner runs. The CI's configuration leaves it at 0, and its runs are unchanged: the nominal run and
the ten samples of the dead_zone_mismatch row printed the same logs, apart from elapsed times, before
and after the parameter was added (``signoff sim signoff/pll.toml discriminator --corner typ --samples
10``).

- Ten samples at typical, two at a time, on signoff's fixed seeds 1 to 10. These are the draws of the
  dead_zone_mismatch row, and every dead zone below equals the one that row's run printed for the
  same seed.
- Schematic netlists of commit 4fd9681, ngspice 45, run on 2026-12-23.
- Each sample took 273 to 341 CPU s, 3,000 CPU s in all and 25 minutes on two cores. The CPU time was
  read from the process, because ngspice here reports elapsed time alone.
- The dead zone is bisected to 0.25 ps and the two flops' thresholds to 0.5 ps, so a margin is known
  to within 0.5 ps.
- Each sample also runs the 1 ps sweep from 5 ps inside each edge to 15 ps beyond it. It counts skews
  where the pump moves charge and the loss-of-lock flop stays clear (missed), and skews where the
  activity flop sets and the pump moves none (early).

Results
-------

Each pair gives the side with the reference leading first, then the side with the feedback leading.
All figures are in ps. The nominal row is the CI's own configuration at typical with no mismatch,
run the same day. The least spacing is the smallest of the four margins.

=======  =============  ======================  ===================  ==================  ===============  =============  ==============  =====
seed     dead zone      loss-of-lock threshold  loss-of-lock margin  activity threshold  activity margin  least spacing  missed / early  CPU s
=======  =============  ======================  ===================  ==================  ===============  =============  ==============  =====
nominal  80.94 / 86.09  67.81 / 72.19           13.13 / 13.91        89.06 / 92.81       8.13 / 6.72      6.72           0 / 0           308
1        80.63 / 81.56  65.63 / 72.50           15.00 / 9.06         88.75 / 91.25       8.13 / 9.69      8.13           0 / 0           301
2        80.47 / 81.88  72.81 / 71.88           7.66 / 10.00         89.06 / 95.94       8.59 / 14.06     7.66           0 / 0           318
3        75.16 / 89.22  65.00 / 66.88           10.16 / 22.34        82.81 / 89.69       7.66 / 0.47      0.47           0 / 0           308
4        79.06 / 89.06  63.13 / 74.69           15.94 / 14.38        88.75 / 96.56       9.69 / 7.50      7.50           0 / 0           287
5        86.88 / 84.06  65.94 / 69.38           20.94 / 14.69        95.94 / 91.25       9.06 / 7.19      7.19           0 / 0           307
6        79.84 / 90.63  70.94 / 73.13           8.91 / 17.50         91.56 / 93.44       11.72 / 2.81     2.81           0 / 0           341
7        77.19 / 80.94  60.94 / 72.50           16.25 / 8.44         87.50 / 88.75       10.31 / 7.81     7.81           0 / 0           288
8        68.59 / 91.09  65.31 / 74.69           3.28 / 16.41         77.81 / 99.69       9.22 / 8.59      3.28           0 / 0           287
9        87.34 / 87.34  70.63 / 80.63           16.72 / 6.72         92.81 / 98.44       5.47 / 11.09     5.47           0 / 0           290
10       81.88 / 87.34  78.44 / 73.75           3.44 / 13.59         93.13 / 91.88       11.25 / 4.53     3.44           0 / 0           273
=======  =============  ======================  ===================  ==================  ===============  =============  ==============  =====

No spacing closes on these ten seeds, and the 1 ps sweep found no missed flag and no early activity
on any of them. Three sides come close:

- **Seed 3, feedback leading: activity margin 0.47 ps.** This is within the bisection's resolution of
  zero. We ran the deck that signoff wrote for this sample once more by hand, with its sweep replaced
  by 0.05 ps steps from 88.95 to 89.75 ps (53 CPU s). It reproduced the bisection's end points. The
  pump's 1 fC edge lies at 89.21 ps and the activity flop first sets between 89.55 and 89.60 ps, where
  the pump moves 1.34 to 1.39 fC. The margin is therefore 0.34 to 0.39 ps. The flop still sets only
  with charge from the pump, but with almost nothing to spare.
- **Seed 8, reference leading: loss-of-lock margin 3.28 ps.** The edge fell to 68.59 ps (80.94
  nominal) while the loss-of-lock threshold moved only to 65.31 ps (67.81 nominal).
- **Seed 10, reference leading: loss-of-lock margin 3.44 ps.** Here the loss-of-lock threshold rose to
  78.44 ps with the edge at 81.88 ps.

Spread
------

Over the 20 sides the loss-of-lock margin has a mean of 12.6 ps and a standard deviation of 5.4 ps,
close to the dead zone's 5.7 ps, so the loss-of-lock path does not track the pump's edge. The activity
margin has a mean of 8.2 ps and a deviation of 3.1 ps, so it tracks better, but it starts from less.

With a normal fit, zero lies 2.35 deviations below the mean of the loss-of-lock margin and 2.6 below
that of the activity margin. That is 0.9 % and 0.4 % a side. If the four sides of a die are
independent, about 2.7 % of dies have at least one spacing closed. Ten seeds fix a deviation only to
about ±16 %, which gives 0.7 to 6.5 % of dies. This agrees with the review's estimate, so the item
stays open as a margin.

Not run
-------

- Mismatch at the slow and fast corners. At the slow_bcs crossing the nominal activity margin is
  already 0.5 ps (see the note on crossed corners, section "Failures").
- Seeds beyond the ten. Each further seed costs about 300 CPU s.
