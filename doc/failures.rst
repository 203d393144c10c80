Design failures
===============

Each failure met while designing, with its cause and its fix. Figures are schematic transistor-level
runs unless a note says otherwise.
