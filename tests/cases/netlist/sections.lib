* library sections of the case
.lib typical
.param vbias=0.9
.endl typical

.lib slow
.param vbias=0.7
.lib sections.lib typical
.endl slow
