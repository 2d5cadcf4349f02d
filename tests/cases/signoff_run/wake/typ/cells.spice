* The cells of bench wake
* gj_core, extracted by the project
* gj_core
* gj_bias
