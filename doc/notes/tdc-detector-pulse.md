# DLL detector pulse too short

The detector's first edge detector had three inverters. Its pulse lifted UP only to about 0.4 V, which then fell back, so the pump saw no clean up pulse. Five inverters give a full pulse.
