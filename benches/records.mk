# Converter records
# Each target prints one table of doc/converter.md. They run outside CI, two ngspice processes
# at a time, and write their decks and waveforms under build/records/.

RECORDS_PYTHON ?= python3

.PHONY: records records-contributors records-converter-tc records-converter-supply records-bias

records: records-contributors records-converter-tc records-converter-supply records-bias

records-contributors: netlist
	$(RECORDS_PYTHON) benches/contributors.py

records-converter-tc: netlist
	$(RECORDS_PYTHON) benches/converter_tc.py

records-converter-supply: netlist
	$(RECORDS_PYTHON) benches/converter_supply.py

records-bias: netlist
	$(RECORDS_PYTHON) benches/bias_record.py
