* The cells of bench leak
* gj_core, extracted by the project
* gj_core
* gj_bias
