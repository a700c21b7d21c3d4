"""Design scripts for the Bagwick LNA: sizing by kriging and swarm, and the benches' own measurements."""
