# Datasheet: the specification table from a sign-off run, and the script's tests

.PHONY: datasheet-table test-datasheet

signoff-run: test-datasheet

datasheet-table: VALUES ?= $(BUILD)/signoff/coetherm/spec/values.csv
datasheet-table:
	@test -n "$$RUN" || { echo 'datasheet-table: name the run, RUN="..."'; exit 1; }
	python3 doc/datasheet_table.py "$(VALUES)" "$$RUN"

test-datasheet:
	python3 tests/datasheet_table_test.py
