test piece deck
.include $ROOT/tests/cases/adc_dc/fixture.spice
vin_p source_p 0 {0.45+level1/2}
.end
