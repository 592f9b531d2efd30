* ----------------------------------------------------------------------------
* adc.inc  ADC input model on both outputs
* ----------------------------------------------------------------------------

xradc_r vr adc_r 0 rppd w=1u l=0.5u
xcadc_r adc_r 0 cap_cmim w=36.46u l=36.46u
xradc_s vs adc_s 0 rppd w=1u l=0.5u
xcadc_s adc_s 0 cap_cmim w=36.46u l=36.46u
