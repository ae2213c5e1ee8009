# Checks in the start-up deck that did not run

## What happened
The first version of benches/startup.sp printed every figure although its settling checks had not been
evaluated: ngspice logged "vector late_{im}s is not available" and a syntax error, and went on. Two ratios
came out as 1e30, the value each measure starts from.

## Cause
In ngspice's control language, `{$name}` inside an `if` expression is not substituted, and `if $name eq
text` compares nothing. Both fail with a warning only, and the `if` block is skipped, so a failed check
added nothing to the failure count. A ratio taken over the whole transient also divided by the zero supply
at t = 0, which voided its measure.

## Fix
Vector names are built with the substituted variable at a name boundary (`late$copy$quantity`), every
tolerance has its own loop instead of a string comparison, and each ratio is taken from the means of its two
parts. The failure path was run on purpose (the division above): the deck printed its failures and no
figure. The deck this replaced, benches/clkgen.sp, used `{$line}` inside expressions in the same way.
