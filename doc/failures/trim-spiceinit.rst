Trim instrument started without the OSDI models
===============================================

What failed
-----------

The trim instrument runs ngspice as a shared library inside the Python
process. Started from a folder other than its run folder, with
SPICE_USERINIT_DIR pointing at a valid start-up file, the first deck
stopped with ``Unable to find definition of model xr1:res_rppd``, because
none of the four OSDI files had been loaded.

Cause
-----

The shared library reads ``.spiceinit`` only from the working folder (or
the home folder) and ignores SPICE_USERINIT_DIR, which the standalone
ngspice honours. The library's own switch for skipping its start-up file
(``ngSpice_nospiceinit``) crashed the process with a segmentation fault
when called before ``ngSpice_Init``, so the start-up lines could not be
sent as commands instead.

Fix
---

The run folder now receives a copy of the start-up file that
SPICE_USERINIT_DIR names, or a new one with the same lines when no
variable is set, and the library is initialised with the run folder as
its working folder. The session refuses a start-up file that loads no
OSDI model. The models then loaded in sessions started from the project
root and from an unrelated folder.
