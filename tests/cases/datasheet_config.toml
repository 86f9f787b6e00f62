include = "tests/cases/datasheet_rows.toml"

[library]
cells = ["hyst_comp"]

[[spec]]
name = "branch"
figure = "startup.start_branch_ua"
max = 1
unit = "uA"
