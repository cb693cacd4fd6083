# Listed, so a deck that flags the copy gives a listed miss and a deck that crashes must still fail
[[miss]]
case = "pin_grid/layout_copied"
reason = "listed to show that a listed case whose deck crashes still fails"
