#include "digest.h"

#include <openssl/crypto.h>
#include <openssl/evp.h>

#include <cstdio>
#include <stdexcept>

namespace ixsat {

std::string sha256Hex(const std::string &data) { return sha256Hex({std::string_view(data)}); }

std::string sha256Hex(std::initializer_list<std::string_view> parts) {
  // The system's OpenSSL configuration can only choose providers, and reading it took 0.7 ms of
  // every calculator question.
  static const bool initialised = OPENSSL_init_crypto(OPENSSL_INIT_NO_LOAD_CONFIG, nullptr) == 1;
  if (!initialised) throw std::runtime_error("OpenSSL failed to start");
  unsigned char digest[EVP_MAX_MD_SIZE];
  unsigned int length = 0;
  EVP_MD_CTX *context = EVP_MD_CTX_new();
  bool done = context && EVP_DigestInit_ex(context, EVP_sha256(), nullptr) == 1;
  for (auto part : parts) done = done && EVP_DigestUpdate(context, part.data(), part.size()) == 1;
  done = done && EVP_DigestFinal_ex(context, digest, &length) == 1;
  EVP_MD_CTX_free(context);
  if (!done) throw std::runtime_error("SHA-256 failed");
  std::string hex;
  char buffer[3];
  for (unsigned int i = 0; i < length; ++i) {
    std::snprintf(buffer, sizeof buffer, "%02x", digest[i]);
    hex += buffer;
  }
  return hex;
}

}  // namespace ixsat
