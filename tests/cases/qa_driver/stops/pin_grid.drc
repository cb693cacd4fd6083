# Stand-in pin_grid deck that stops with an error after writing its report

rdb = RBA::ReportDatabase.new("pin_grid")
rdb.top_cell_name = $cell
rdb.create_cell($cell)
rdb.create_category("metal2_off_track")
rdb.create_category("metal1_no_access")
rdb.save($report)
raise "stand-in deck stops here"
