# Flow: corner look-up in the timing report

## Seen

The first version of the timing report stopped with "invalid command name sta::find_corner" after the extraction, so the flow printed no slack.

## Cause

The installed OpenROAD names its analysis corners scenes. The look-up and the worst-slack call have new names, and report_checks takes -scenes in place of -corner. read_spef still takes -corner.

## Fix

The report uses sta::find_scene and sta::worst_slack_scene, and converts the slack from seconds to nanoseconds with sta::format_time. The run script fails when a corner's slack is missing, so a report like the first one can never yield a figure.
