# Stand-in pin_grid deck that writes no report
