Layout builds at once delete each other's PCell modules
=======================================================

A CI run at 0d29912 ended in SIGNOFF FAIL: the build of fault tail_dead stopped with "No such file or directory: '/tmp/via_stack_code_pre.py'". The kit's PCell library writes each preprocessed module to a fixed name in the temp folder, imports it and deletes it. signoff runs the fault builds side by side, and four faults now redraw the core (cc_wrong_fold, tail_dead and the two I1 faults), so one build could delete a module that another was still importing. The CI run before it, at 31f60a2, had passed with the same faults. Six copies of the project drawing the core at once failed twice out of six with the old ``layout/kit.py``.

``layout/kit.py`` now gives each process its own temp folder while the kit's library loads, and removes it afterwards. Three rounds of six builds at once then all passed, and the GDS is the same as before the fix (KLayout's LayoutDiff).
