Design failures
===============

Each entry names the block, the run that showed the failure, its cause and the fix.
