* nokit model library, a tt section with no devices
.lib tt
.endl tt
