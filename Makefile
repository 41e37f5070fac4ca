# Two commands (README): `make run` builds the Liberty of the default study; `make test`
# runs the tests. Both first make .venv with the project installed in it.
PYTHON ?= python3
VENV := .venv

.PHONY: run test

run: $(VENV)/.installed
	$(VENV)/bin/acxpi run

test: $(VENV)/.installed
	$(VENV)/bin/pytest -q

$(VENV)/.installed: pyproject.toml
	test -x $(VENV)/bin/python || $(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -e .
	touch $@
