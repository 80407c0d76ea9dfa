# CI over its CPU budget with the high range

**Seen.** `.ci/run` on commit 515a546, in a fresh clone with an empty HOME beside the specification's shared
folder and with no other job on the machine after its first three minutes, took 32.8 minutes and 203.4 CPU
minutes (user and system time of the run and every process under it), over the 200 that CI allows. The same
tree's CI before the high range (commit e2d3c18) took 153 CPU minutes.

**Cause.** The extracted mirror grew from about 60 to 194 devices with the nine groups, their cascodes and
switches, so every whole-circuit run evaluates about half as many devices again. A wake run took 36 CPU seconds
against 21 before, and the wake benches use gear integration now (about 11% of a wake run on a rerun of the same
deck). The new benches and the new planted fault add about 12 CPU minutes.

**Fix.** Runs were shortened where their tail measured nothing: the wake runs end 26 us after the crossing
instead of 34 (the output is read over the last 2 us, and ready comes by 23.0 us) and print every 20 ns instead
of 10 (a rerun of one wake sample gave the same code and output and a ready time 4 ns later), `untrimmed` reads its
output at 10 to 12 us instead of 18 to 20 (the core is live by 3.8 us), the ratio bench switches at 10 us
instead of 14 and ends at 20, and each offset trial ends 0.2 us after its clock edge instead of 0.3 (the slowest
decision takes about 90 ns). The comparator offsets of the signoff run came out the same, and the rows moved in
their fourth digit. On commit 38edc33 `.ci/run` took 199.2 CPU minutes beside the shared folder
(its first 12 minutes beside another CI run) and 191.5 CPU minutes with nothing beside it (while the crossings,
the model records and another CI run shared the machine). Neither run had the machine to itself, so the clean
figure was not measured; it should be lower, but the margin under 200 is small, and a further cut would have to
come from the wake and offset benches, which take most of it.
