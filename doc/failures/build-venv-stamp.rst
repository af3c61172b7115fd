Python environment not rebuilt after a new requirement
======================================================

What failed
-----------

Once klayout was added to requirements.txt, ``make layout`` stopped at
``ModuleNotFoundError: No module named 'klayout'`` in a checkout whose
environment had been built before. ``make venv`` reported nothing to do.

Cause
-----

The environment's target was build/venv/bin/python, which is a link to the
system interpreter. ``touch`` followed the link and make compared the
interpreter's own time with requirements.txt, so a newer requirements file
never triggered a rebuild.

Fix
---

The target is now a stamp file of its own, build/venv/installed, written
after pip has installed requirements.txt. A clean clone and an older
checkout both rebuild when the requirements change.
