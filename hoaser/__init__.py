"""hoaser lane scripts: channel, measurements and the transistor lane bench."""
