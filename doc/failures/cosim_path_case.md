# Co-simulated divider not found on a clean clone

## What happened
The first clean-clone CI run of the error model failed its rows with "v(p1e) never rises": the clocks
never started in the model bench's own whole-filter transient. Run in the working copy, the same bench
had passed.

## Cause
ngspice lowers the case of a d_cosim model's sim_args. The bench named the compiled divider by its absolute
path, and the clean clone sat in a folder with capitals in its name, so Icarus was asked for a file that
did not exist. ngspice printed "Unable to open input file" and a warning about mismatched co-simulator port
counts, and ran on with the divider's output stuck low.

## Fix
The bench copies the compiled divider into its run folder under a lower-case name and names it relative to
the deck. Both messages now fail any ngspice run of the benches (benches/environment.py), and a unit test
holds them to that.
