# The fanout count crashed the timing session

## What happened
The first version of flow/timing.tcl asked OpenSTA for its max fanout violation count right after the
slack figures. openroad stopped with signal 11 inside CheckFanouts::check (exit status 139) and printed
no count, so the flow bench failed although the layout was clean.

## Cause
The fanout count seems to rely on limit-check state that only a limit report sets up. Called first, or
after the antenna check, the slack figures, the annotation report or the slew count, it crashed every
time. The slew and capacitance counts run without the report.

## Fix
The timing script runs `report_check_types -max_slew -max_capacitance -max_fanout` ahead of the three
counts, which also leaves each corner's limits in its log. With the report first, the count returns 0 at
both corners. The bench fails on any session that exits non-zero, so the crash could not pass as a zero.
