* The cells of bench linearity
* integrator, extracted by Magic
* ota, extracted by Magic
