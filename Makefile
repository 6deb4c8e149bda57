CONFIG := signoff/clinicfold.toml
BENCHES := sp noise twotone powerup
PYTHON ?= python3
STAMP := build/python.stamp

.PHONY: sim test linearity python

sim: $(STAMP)
	@for bench in $(BENCHES); do signoff sim $(CONFIG) $$bench --corner tt --samples 0 || exit 1; done

test: $(STAMP)
	$(PYTHON) -m pytest -q tests
	signoff run $(CONFIG)

# Two-tone level sweep at typical, recorded once in runs/
linearity: $(STAMP)
	signoff sim $(CONFIG) twotone --corner tt --at pin=-60,-55,-50,-45,-40,-35,-30 > build/linearity.log
	$(PYTHON) -m clinicfold.linearity build/linearity.log > runs/linearity.md
	cat runs/linearity.md

python: $(STAMP)

$(STAMP): requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@
