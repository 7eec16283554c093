# Switch timings for the front bench's post tests, in ps. Each case sets the early and late side of every switch,
# then of the listed switches (numbered from 0; switches 0 and 1 fall in start-up and are not judged).
# skip names switches that never happen, count is the number of switches, skew_ps delays a phase's clock (at the
# retimer and the mux alike), and expect holds the figures or the words of the error that the post must raise.
# The outgoing phase falls at the retimer 200 ps before its clock does at the mux, so a switch's clear slack is its
# late side less its early side and 200 ps.

[even]
early_ps = 300
late_ps = 700
expect = {switches_judged = 25, early_side_ps = 300, late_side_ps = 700, window_margin_ps = 300, clear_slack_ps = 200, quadrature_error_ps = 0}

[late_side_least]
early_ps = 450
late_ps = 180
expect = {early_side_ps = 450, late_side_ps = 180, window_margin_ps = 180, clear_slack_ps = -470}

[early_worst_first]
early_ps = 400
late_ps = 800
switches = [{index = 5, early_ps = 130}, {index = 11, late_ps = 170}]
expect = {early_side_ps = 130, late_side_ps = 170, window_margin_ps = 130, clear_slack_ps = -430}

[late_worst_first]
early_ps = 400
late_ps = 800
switches = [{index = 5, late_ps = 130}, {index = 11, early_ps = 170}]
expect = {early_side_ps = 170, late_side_ps = 130, window_margin_ps = 130, clear_slack_ps = -470}

[outgoing_select_early]
early_ps = 400
late_ps = 800
switches = [{index = 7, early_ps = -90}]
expect = {early_side_ps = -90, late_side_ps = 800, window_margin_ps = -90, clear_slack_ps = 200}

# Quadrature spacing: the largest step of MUXOUT delay from one phase to the one it lags
[y_late]
early_ps = 300
late_ps = 700
skew_ps = {y = 12}
expect = {quadrature_error_ps = 12}

[y_late_xb_early]
early_ps = 300
late_ps = 700
skew_ps = {y = 12, xb = -7}
expect = {quadrature_error_ps = 19}

[yb_late]
early_ps = 300
late_ps = 700
skew_ps = {yb = 15}
expect = {quadrature_error_ps = 15}

[missed_switch]
early_ps = 400
late_ps = 800
skip = [9]
expect = "not 5 input periods long or hold no single phase switch"

[short_run]
early_ps = 400
late_ps = 800
count = 20
expect = "fewer than the 24 needed"
