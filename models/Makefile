CORNER := tt
CONFIG := build/models/studies.toml

.PHONY: studies

studies: $(CONFIG)
	signoff sim $(CONFIG) model_studies --corner $(CORNER)

$(CONFIG): models/Makefile
	@mkdir -p build/models
	@printf '%s\n' \
	  'include = "signoff/sonrise.limits.toml"' \
	  '[library]' \
	  'cells = ["limiter", "clockgen", "pump", "divider", "comparator"]' \
	  'schematic = "circuits/{cell}.sp"' \
	  '[spice]' \
	  'options = "reltol=1e-3"' \
	  '[[bench]]' \
	  'name = "model_studies"' \
	  'command = "python3 -m models.studies"' \
	  'cell = ["limiter", "clockgen", "pump", "divider", "comparator"]' \
	  'minutes = 15' > $@
