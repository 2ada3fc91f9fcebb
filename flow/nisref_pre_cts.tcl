# The divider's stages are generated clocks with one or two sinks each, so they get no tree. Built with trees,
# their latency balancing never ended.
set_cts_config -skip_nets [get_nets divider.stage*]
