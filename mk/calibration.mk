ACTIVITY_CONFIG := calibration/activity.toml
ACTIVITY_CORNERS := tt ss_cold ff_hot
ACTIVITY_LOGS := $(ACTIVITY_CORNERS:%=build/calibration_activity/%.log)

.PHONY: calibration_activity

# outside CI: the input swing that background calibration needs, a model sweep at each corner
calibration_activity: $(ACTIVITY_LOGS)
	python3 tools/calibration_activity_table.py --runs build/calibration_activity/runs \
	  --corners $(ACTIVITY_CORNERS) --commit "$$(git describe --always --dirty)" > doc/calibration_activity.rst.tmp
	mv doc/calibration_activity.rst.tmp doc/calibration_activity.rst

build/calibration_activity/%.log: build/model/model_bench tools/calibration_activity.py tools/model_run.py tools/model_parameters.py | all
	mkdir -p build/calibration_activity
	signoff sim -j 1 --out build/calibration_activity/runs/$* $(ACTIVITY_CONFIG) calibration_activity \
	  --corner $* > $@.tmp 2>&1; mv $@.tmp $@
