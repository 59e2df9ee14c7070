Pair gate stubs beside the chopper strips
=========================================

When the input chopper's b-side lines became the pair's gate lines, one gp gate stub ran into
a chopper strip on gn (the script stopped with its own check), and after the pair's order was
changed two gn gate stubs drew M1.b and V1.b errors at x = ±5.5 um.

Cause
-----

The pair's gate stubs rise from below to the gp and gn lines, and the chopper's source and
drain strips come down to the same lines from above. A stub on gp passes the gn line, so a
chopper strip on gn at the same x would short the two. Where a gate stub and a chopper strip
of the same net land on a line within 0.6 um of each other, their two vias stood 0.03 to 0.25
um apart, under the 0.22 um Via1 space, and their Metal1 pads under the 0.18 um Metal1 space.

Fixes
-----

- The pair's order is BAABBAAB and the chopper's pitch 1.25 um with its first device 0.3 um
  further in, which keeps every gp stub at least 0.37 um from a gn strip; the script raises an
  error if a change breaks this.
- A gate stub with a chopper strip of its own net within 0.6 um has no via of its own: a
  Metal1 bar joins it to every such strip at the line, and the strips' vias serve both.
