PYTHON ?= python3
SPEC ?= specs/lpf3.yaml
JOBS ?= 7

.PHONY: all build views unit signoff test clean

all: build

build:
	$(PYTHON) -m cliffgm build $(SPEC) --jobs $(JOBS)

views: build
	$(PYTHON) -m cliffgm views

unit:
	$(PYTHON) -m pytest -q tests

signoff: build
	signoff run signoff/lpf3.toml

test: build unit
	signoff run signoff/lpf3.toml

clean:
	rm -rf build
