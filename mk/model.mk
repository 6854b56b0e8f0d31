# CHAIN MODEL
MODEL_OSDI := $(BUILD)/model/proberail.osdi

.PHONY: model model-records
all: model
model: $(MODEL_OSDI)

$(MODEL_OSDI): model/proberail.va
	@rm -f $@ && mkdir -p $(@D)
	openvaf $< -o $@ > $(@D)/openvaf.log 2>&1 || { cat $(@D)/openvaf.log; exit 1; }
	@test -s $@ || { cat $(@D)/openvaf.log; echo "openvaf wrote no library for $<"; exit 1; }
