# Stand-in pin_grid deck with two markers

rdb = RBA::ReportDatabase.new("pin_grid")
rdb.top_cell_name = $cell
cell = rdb.create_cell($cell)
rdb.create_category("metal2_off_track")
category = rdb.create_category("metal1_no_access")

# add the smaller offset first
[["pin Y offset 0.020", 0.8], ["pin A offset 0.050", 0.4]].each do |text, x|
  item = rdb.create_item(cell.rdb_id, category.rdb_id)
  item.add_value(RBA::DBox.new(x, 1.5, x + 0.2, 1.8))
  item.add_value(text)
end
rdb.save($report)
