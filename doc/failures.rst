Design failures
===============

Each entry is a failure met while designing a block or the loop, with its cause and the fix that was kept.
