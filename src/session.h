#pragma once

#include <functional>
#include <string>
#include <vector>

#include "cell.h"
#include "deck.h"
#include "digest.h"
#include "files.h"
#include "grid.h"
#include "kit.h"
#include "records.h"

namespace ixsat {

// Content of a SPICE file and, in order, of every file that it includes or libs.
std::string spiceContentClosure(const std::string &path);
// A program that PATH gives, ngspice's among them; a folder that cannot be searched is passed over.
std::string programOnPath(const std::string &name);
std::string ngspiceBinary();
std::string ngspiceVersion();

// Runs a program without a shell, in folder when it is not empty, its output and errors into the
// descriptor output, and waits for it. The child is killed when this process dies, and keeps the
// descriptor keep open while it lives. Returns the wait status, or -1.
int runProgram(const std::vector<std::string> &arguments, const std::string &folder, int output, int keep);

// The spinit file that ngspice reads unasked.
std::string systemSpinit();

// SHA-256 of the deck, the content of the netlist and the model files it includes, the ngspice
// version and the system spinit.
std::string sessionKey(const std::string &deck, const std::string &netlistPath, const std::string &modelLibrary);

// Exclusive lock on a run folder for one session; a second session fails at once.
class RunFolderLock {
 public:
  explicit RunFolderLock(const std::string &runDir);
  ~RunFolderLock();
  RunFolderLock(const RunFolderLock &) = delete;
  RunFolderLock &operator=(const RunFolderLock &) = delete;
  int descriptor() const { return descriptor_; }

 private:
  std::string path_;
  int descriptor_ = -1;
};

// ngspice's wait status in words: exit code or signal.
std::string exitText(int status);

// Records of a cache entry whose log and records still match their checksums; throws otherwise.
std::vector<Record> readCacheEntry(const std::string &entry, const std::vector<Point> &points, const Kit &kit);

// Removes the staging folders (KEY.partPID) of sessions whose process is gone, as after a kill -9,
// and gives their paths.
std::vector<std::string> removeAbandonedStaging(const std::string &cacheDir);

struct SessionResult {
  std::vector<Record> records;
  std::string key;
  bool fromCache = false;
  double seconds = 0;
};

// One ngspice session for a cell under the run folder's lock: use the cache entry when it is intact
// and complete, or run ngspice in runDir and cache what it printed. A damaged entry is reported on
// stderr by name and simulated again.
SessionResult runSession(const std::string &deck, const std::vector<Point> &points, const Kit &kit,
                         const std::string &netlistPath, const std::string &modelLibrary,
                         const std::string &runDir, const std::string &cacheDir);

// A deck written by hand, run once in runDir under its lock (hand.sp, hand.log); the log's text.
// ngspice's failure to finish throws RecordError naming the log.
std::string runHandDeck(const std::string &deck, const std::string &runDir);

}  // namespace ixsat
