# Stand-in pin_grid deck that lists one of its two categories

rdb = RBA::ReportDatabase.new("pin_grid")
rdb.top_cell_name = $cell
rdb.create_cell($cell)
rdb.create_category("metal2_off_track")
rdb.save($report)
