# The one wall-clock bound of the check path: a hang guard, far above any normal run (the longest
# single tool run of make check, an ss bisection deck of a flop, takes minutes), so that a slow or
# loaded machine never turns a run into a failure. A tool stopped by it leaves an incomplete log,
# which every check reads as "did not run" (a failure): it never changes a figure or a verdict
# into a pass. Limits on work are counts (bisection steps, samples), never seconds.
set ::hang_guard 14400
