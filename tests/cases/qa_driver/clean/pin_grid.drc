# Stand-in pin_grid deck with no markers

rdb = RBA::ReportDatabase.new("pin_grid")
rdb.top_cell_name = $cell
rdb.create_cell($cell)
rdb.create_category("metal2_off_track")
rdb.create_category("metal1_no_access")
rdb.save($report)
