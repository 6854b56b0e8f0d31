# CHAIN MODEL
MODEL_OSDI := $(BUILD)/model/proberail.osdi

.PHONY: model model-records
all: model
model: $(MODEL_OSDI)

$(MODEL_OSDI): model/proberail.va
	@rm -f $@ && mkdir -p $(@D)
	openvaf $< -o $@ > $(@D)/openvaf.log 2>&1 || { cat $(@D)/openvaf.log; exit 1; }
	@test -s $@ || { cat $(@D)/openvaf.log; echo "openvaf wrote no library for $<"; exit 1; }

# MODEL RECORDS OUTSIDE CI
# Transfer, DC shift, two-tone spectrum and calibration over input offsets,
# as column files in build/records (doc/model.rst).
model-records: netlists logic layout model
	signoff run sweeps/model_records.toml --only spec
