# gm/ID and delay tables

tables: build/tables/README.txt

build/tables/README.txt: scripts/gmid_tables.py
	$(PYTHON) scripts/gmid_tables.py --out build/tables
