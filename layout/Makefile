# Run from the repository root as `make -C layout`; everything is written under build/.
ROOT := ..
BUILD := $(ROOT)/build
DEVICES := $(BUILD)/devices
DESIGN := $(ROOT)/design/cascode_driver.json
PYTHON ?= python3
KLAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
MAGIC_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all devices device_test clean
.DELETE_ON_ERROR:

all: $(BUILD)/gds/cascode_driver.gds $(BUILD)/gds/cascode_driver.latchup

devices: $(DEVICES)/done

$(DEVICES)/devices.tcl: $(DESIGN) device_list.py $(ROOT)/athwartcap/design.py
	$(PYTHON) device_list.py --design $(DESIGN) --output $@

# Every device is made anew, so a changed size never meets a stale layout.
$(DEVICES)/done: $(DEVICES)/devices.tcl devices.tcl devices_fix.py
	rm -f $(DEVICES)/*.gds
	DEVICE_LIST=$(DEVICES)/devices.tcl DEVICE_DIR=$(DEVICES) \
		magic -dnull -noconsole -rcfile $(MAGIC_RC) devices.tcl < /dev/null > $(DEVICES)/magic.log 2>&1
	grep "devices.tcl:" $(DEVICES)/magic.log
	! grep -q "devices.tcl: .* failed" $(DEVICES)/magic.log
	$(KLAYOUT_PYTHON) devices_fix.py $(DEVICES)
	touch $@

$(BUILD)/gds/cascode_driver.gds: $(DEVICES)/done cascode_driver.py cells.py
	$(KLAYOUT_PYTHON) cascode_driver.py --design $(DESIGN) --devices $(DEVICES) --gds $@

device_test: $(DEVICES)/done device_test.py cells.py latchup.py
	$(KLAYOUT_PYTHON) device_test.py --design $(DESIGN) --devices $(DEVICES) \
		--gds $(BUILD)/gds/device_test.gds --spice $(BUILD)/device_test.spice
	$(KLAYOUT_PYTHON) latchup.py $(BUILD)/gds/device_test.gds

# LATCH-UP RULE LU.b
# The kit's deck, as the sign-off runs it, passes a device of which only a part lies out of reach.
$(BUILD)/gds/%.latchup: $(BUILD)/gds/%.gds latchup.py
	$(KLAYOUT_PYTHON) latchup.py $< --report $@

clean:
	rm -rf $(DEVICES) $(BUILD)/gds/cascode_driver.gds $(BUILD)/gds/cascode_driver.latchup $(BUILD)/gds/device_test.gds $(BUILD)/device_test.spice
