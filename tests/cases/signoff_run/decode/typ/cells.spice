* The cells of bench decode
* gj_core, extracted by the project
* gj_core
* gj_bias
