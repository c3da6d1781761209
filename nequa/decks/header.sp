* NEQUA corner header: ${corner} (the kit card, the kit Liberty's temperature and supply)
.include ${model_card}
.temp ${temp_c}
.param vdd=${vdd_v}
