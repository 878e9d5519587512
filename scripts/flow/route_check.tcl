# Name every unrouted net in the log, because the flow's own check stops at the first without a count.
puts "Design is routed: [design_is_routed -verbose]"
