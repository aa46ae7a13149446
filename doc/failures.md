# Design failures

Each note names the symptom, its cause and fix, and the run that showed it.
