JOBS := $(shell nproc)

.PHONY: lib test install

lib: install
	.venv/bin/novolt build --jobs $(JOBS)

test: lib
	.venv/bin/pytest -q
	.venv/bin/novolt correlate --jobs $(JOBS)
	.venv/bin/novolt correlate --coarse
	.venv/bin/novolt correlate --paths
	.venv/bin/novolt curve --jobs $(JOBS)
	signoff run signoff/novolt.toml

install: .venv/bin/python
	.venv/bin/python -m pip install -e ".[test]"

.venv/bin/python:
	python3 -m venv .venv
