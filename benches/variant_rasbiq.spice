* VARIANT
* Every bench that assembles the IP instantiates rasbiq where sections is 1 and rasbiq4 where it
* is 2. Each configuration includes one of these files; the harness gives no default.
.param sections=1
