# Stand-in pin_grid deck whose report is cut short

rdb = RBA::ReportDatabase.new("pin_grid")
rdb.top_cell_name = $cell
rdb.create_cell($cell)
rdb.create_category("metal2_off_track")
rdb.create_category("metal1_no_access")
rdb.save($report)

# keep the first half of the file
text = File.read($report)
File.write($report, text[0, text.size / 2])
